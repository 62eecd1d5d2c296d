import numpy as np
import pytest

from crlpf_measure import cmfb, stages

WINDOW = 0.9e-6
TONES = np.array([1, 2, 3, 4, 6]) / WINDOW
PHASE = stages.PHASE_SECONDS


def two_pole_loop(gain, driver_pole, load_pole):
    """Driver of gain -gain/(1 + s/driver_pole) behind R, loaded by C.

    The load pole 1/(R C) is the loop's second pole, and the load impedance
    is comparable with R near crossover, as at vcmfb.
    """
    resistance = 40e3
    capacitance = 1 / (resistance * load_pole)

    def parts(frequency):
        s = 2j * np.pi * np.asarray(frequency)
        driver = -gain / (1 + s / driver_pole)
        return driver, resistance + 0 * s, 1 / (s * capacitance)

    def loop(frequency):
        driver, source, load = parts(frequency)
        return -driver * load / (source + load)

    return parts, loop


def exact_crossover(loop):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low, 180 + np.degrees(np.angle(loop(low)))


def records(parts, voltage=3e-3, current=100e-9, seed=5):
    """Phase-end samples of both injection windows with drift, ripple and noise."""
    driver, source, load = parts(TONES)
    ratio = source / load
    load_voltage = voltage / (1 - driver + ratio)
    driver_voltage = load_voltage - voltage
    node = current / (1 / load + (1 - driver) / source)
    load_current = node / load
    driver_current = current - load_current

    instants = np.arange(0, 2.4e-6, PHASE)
    generator = np.random.default_rng(seed)
    ripple = np.tile([0.4, -0.1, 0.2, -0.3, 0.1, -0.3], len(instants) // 6 + 1)[:len(instants)]

    def waveform(phasor, offset, scale):
        wave = offset + 0.02 * scale * instants / 1e-6 + 0.05 * scale * ripple
        wave = wave + scale * 1e-3 * generator.standard_normal(len(instants))
        for frequency, value in zip(TONES, phasor):
            wave = wave + np.real(value * np.exp(2j * np.pi * frequency * instants))
        return wave

    return instants, {
        "voltage_x": waveform(load_voltage, 0.6, voltage),
        "voltage_y": waveform(driver_voltage, 0.6, voltage),
        "current_x": waveform(load_current, 1e-9, current),
        "current_y": waveform(driver_current, -1e-9, current),
    }


def measure(instants, waves, start=0.3e-6):
    found = {name: cmfb.phasors(instants, wave, TONES, start, start + WINDOW) for name, wave in waves.items()}
    ratio = cmfb.return_ratio(found["voltage_x"], found["voltage_y"], found["current_x"], found["current_y"])
    return cmfb.crossover(TONES, ratio), found


@pytest.mark.parametrize("driver_pole, load_pole", [(0.5e6, 4e6), (4e6, 0.5e6)])
def test_two_pole_loop_in_both_orders(driver_pole, load_pole):
    parts, loop = two_pole_loop(10.0, 2 * np.pi * driver_pole, 2 * np.pi * load_pole)
    unity, margin = exact_crossover(loop)
    (found_unity, found_margin), _ = measure(*records(parts))
    assert 1.5e6 < unity < 4.5e6
    assert found_unity == pytest.approx(unity, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)


def test_low_margin_loop():
    parts, loop = two_pole_loop(20.0, 2 * np.pi * 0.3e6, 2 * np.pi * 2.5e6)
    unity, margin = exact_crossover(loop)
    (found_unity, found_margin), _ = measure(*records(parts))
    assert margin < 55
    assert found_unity == pytest.approx(unity, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)


def test_voltage_injection_alone_misreads_this_loop():
    parts, loop = two_pole_loop(10.0, 2 * np.pi * 0.5e6, 2 * np.pi * 4e6)
    _, margin = exact_crossover(loop)
    instants, waves = records(parts)
    found = {name: cmfb.phasors(instants, wave, TONES, 0.3e-6, 0.3e-6 + WINDOW) for name, wave in waves.items()}
    _, voltage_margin = cmfb.crossover(TONES, -found["voltage_y"] / found["voltage_x"])
    assert abs(voltage_margin - margin) > 5


def test_swapped_sides_fail_or_misread():
    parts, loop = two_pole_loop(10.0, 2 * np.pi * 0.5e6, 2 * np.pi * 4e6)
    instants, waves = records(parts)
    found = {name: cmfb.phasors(instants, wave, TONES, 0.3e-6, 0.3e-6 + WINDOW) for name, wave in waves.items()}
    swapped = cmfb.return_ratio(found["voltage_y"], found["voltage_x"], found["current_y"], found["current_x"])
    with pytest.raises(stages.MeasurementError):
        cmfb.crossover(TONES, swapped)


def test_phasor_of_a_known_tone():
    instants = np.arange(0, 1.2e-6, PHASE)
    wave = 0.9 + 2e-3 * np.cos(2 * np.pi * TONES[1] * instants - 0.7)
    found = cmfb.phasors(instants, wave, TONES, 0.3e-6, 0.3e-6 + WINDOW)
    assert abs(found[1]) == pytest.approx(2e-3, rel=1e-6)
    assert np.angle(found[1]) == pytest.approx(-0.7, abs=1e-6)
    assert np.all(np.abs(np.delete(found, 1)) < 1e-9)


def test_injection_amplitude_is_checked():
    cmfb.check_injection([3e-3, 3.05e-3], 3e-3, "voltage")
    with pytest.raises(stages.MeasurementError, match="voltage"):
        cmfb.check_injection([3e-3, 1.5e-3], 3e-3, "voltage")
    with pytest.raises(stages.MeasurementError):
        cmfb.check_injection([3e-3, 6e-3], 3e-3, "voltage")


def test_partial_periods_fail():
    instants = np.arange(0, 1.2e-6, PHASE)
    with pytest.raises(stages.MeasurementError, match="whole number"):
        cmfb.phasors(instants, np.ones_like(instants), TONES, 0.3e-6, 0.3e-6 + 0.8e-6)


def test_window_past_the_record_fails():
    instants = np.arange(0, 1.0e-6, PHASE)
    with pytest.raises(stages.MeasurementError, match="cover"):
        cmfb.phasors(instants, np.ones_like(instants), TONES, 0.3e-6, 0.3e-6 + WINDOW)


def test_garbled_record_fails():
    parts, _ = two_pole_loop(10.0, 2 * np.pi * 0.5e6, 2 * np.pi * 4e6)
    instants, waves = records(parts)
    waves["current_x"][100] = np.nan
    with pytest.raises(stages.MeasurementError, match="finite"):
        measure(instants, waves)


def test_missing_tone_fails():
    parts, _ = two_pole_loop(10.0, 2 * np.pi * 0.5e6, 2 * np.pi * 4e6)
    instants, waves = records(parts)
    found = {name: cmfb.phasors(instants, wave, TONES, 0.3e-6, 0.3e-6 + WINDOW) for name, wave in waves.items()}
    found["voltage_x"][2] = 0
    with pytest.raises(stages.MeasurementError, match="missing"):
        cmfb.return_ratio(found["voltage_x"], found["voltage_y"], found["current_x"], found["current_y"])


def test_loop_that_never_crosses_fails():
    parts, _ = two_pole_loop(100.0, 2 * np.pi * 3e6, 2 * np.pi * 20e6)
    with pytest.raises(stages.MeasurementError, match="does not fall through"):
        measure(*records(parts))


def test_positive_feedback_fails():
    frequencies = TONES
    ratio = -10 / (1 + 1j * frequencies / 1e6)
    with pytest.raises(stages.MeasurementError, match="negative feedback"):
        cmfb.crossover(frequencies, ratio)
