import numpy as np
import pytest

from crlpf_measure import noise, posts, stages
from tests.cases import ideal_filter

KELVIN = 300.0
HISTORY = [ideal_filter.HISTORY] * 4


def test_flat_density_averages_to_itself():
    frequencies = np.geomspace(1e3, 1e6, 61)
    assert noise.band_average(frequencies, np.full(61, 7e-9)) == pytest.approx(7e-9, rel=1e-6)


def test_flicker_density_average():
    frequencies = np.geomspace(1e3, 1e6, 301)
    density = np.sqrt(1e-12 / frequencies)
    expected = np.sqrt(1e-12 * np.log(500e3 / 10e3) / (500e3 - 10e3))
    assert noise.band_average(frequencies, density) == pytest.approx(expected, rel=1e-3)


def test_short_spectrum_fails():
    with pytest.raises(stages.MeasurementError, match="spans"):
        noise.band_average(np.geomspace(20e3, 1e6, 10), np.ones(10))


def test_garbled_spectrum_file_fails(tmp_path):
    path = tmp_path / "noise_in.txt"
    path.write_text("1e3 1e-8\n2e3 nan-ish\n")
    with pytest.raises(stages.MeasurementError, match="not a number"):
        posts.read_spectrum(path)


def test_empty_spectrum_file_fails(tmp_path):
    path = tmp_path / "noise_in.txt"
    path.write_text("")
    with pytest.raises(stages.MeasurementError, match="no spectrum"):
        posts.read_spectrum(path)


def monte_carlo_side(phases, rotating, history, generator, integrating=0.0):
    """Six capacitors rotating through reset, integration and four sharing events.

    With integrating > 0 the g node keeps that capacitance, shares with each
    fresh Cr and samples noise when its switch opens.
    """
    kt = noise.BOLTZMANN * KELVIN
    nodes = [integrating] + list(history)
    capacitors = np.zeros(6)
    holding = np.zeros(5)
    output = np.zeros(phases)
    for n in range(phases):
        for j in range(6):
            position = (n - j) % 6
            if position == 5:
                capacitors[j] = generator.normal(0.0, np.sqrt(kt / rotating))
            elif position <= 4 and nodes[position] > 0:
                node = nodes[position]
                series = rotating * node / (rotating + node)
                across = generator.normal(0.0, np.sqrt(kt / series))
                charge = rotating * capacitors[j] + node * holding[position]
                holding[position] = (charge - rotating * across) / (rotating + node)
                capacitors[j] = holding[position] + across
        output[n] = holding[4]
    return output


def welch(signal, segment, interval):
    window = np.hanning(segment)
    scale = 2 * interval / np.sum(window ** 2)
    count = len(signal) // segment
    power = np.zeros(segment // 2 + 1)
    for index in range(count):
        piece = signal[index * segment:(index + 1) * segment]
        power += np.abs(np.fft.rfft(window * (piece - piece.mean()))) ** 2
    return np.fft.rfftfreq(segment, interval), scale * power / count


@pytest.mark.parametrize("g_share", [0.0, 0.25])
def test_kt_over_c_matches_monte_carlo(g_share):
    generator = np.random.default_rng(20261)
    phases = 6 * 40000
    rotating = ideal_filter.ROTATING
    integrating = g_share * rotating
    positive = monte_carlo_side(phases, rotating, HISTORY, generator, integrating)
    negative = monte_carlo_side(phases, rotating, HISTORY, generator, integrating)
    frequencies, power = welch(positive - negative, 2048, ideal_filter.PHASE)

    held = integrating / (integrating + rotating)
    front = np.abs((1 - held) / (1 - held * np.exp(-2j * np.pi * frequencies * ideal_filter.PHASE)))
    signal = ideal_filter.FRONT_GAIN * front * np.abs(
        stages.cascade_response([ideal_filter.pole()] * 4, [1 - ideal_filter.pole()] * 4, frequencies))
    band = (frequencies >= 10e3) & (frequencies <= 500e3)
    simulated = np.sqrt(np.mean(power[band] / signal[band] ** 2))

    computed = noise.switched_capacitor_density(frequencies[band], rotating, HISTORY,
                                               ideal_filter.FRONT_GAIN, KELVIN,
                                               integrating=integrating)
    assert simulated == pytest.approx(np.sqrt(np.mean(computed ** 2)), rel=0.06)


def test_g_side_opening_adds_noise_that_grows_with_the_g_node():
    frequencies = np.geomspace(10e3, 500e3, 50)
    rotating = ideal_filter.ROTATING
    without = noise.switched_capacitor_density(frequencies, rotating, HISTORY, 2.8, KELVIN)
    small = noise.switched_capacitor_density(frequencies, rotating, HISTORY, 2.8, KELVIN,
                                             integrating=0.1 * rotating)
    large = noise.switched_capacitor_density(frequencies, rotating, HISTORY, 2.8, KELVIN,
                                             integrating=0.4 * rotating)
    assert np.all(small > without) and np.all(large > small)
    with pytest.raises(stages.MeasurementError, match="g-node"):
        noise.switched_capacitor_density(frequencies, rotating, HISTORY, 2.8, KELVIN, integrating=-1e-15)


def test_kt_over_c_scales_with_capacitance():
    frequencies = np.geomspace(10e3, 500e3, 50)
    single = noise.switched_capacitor_density(frequencies, 1.7e-12, HISTORY, 2.8, KELVIN)
    doubled = noise.switched_capacitor_density(frequencies, 3.4e-12, [2 * c for c in HISTORY], 2.8, KELVIN)
    assert np.allclose(single / doubled, np.sqrt(2), rtol=1e-9)


def test_bad_capacitances_fail():
    with pytest.raises(stages.MeasurementError):
        noise.switched_capacitor_density([1e5], 1.7e-12, HISTORY[:3], 2.8, KELVIN)
