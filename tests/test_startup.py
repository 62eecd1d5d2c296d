import numpy as np
import pytest

from crlpf_measure import posts, stages
from crlpf_measure.rawfile import read_raw, write_raw

VDD = 1.8
FALL = 1.07e-6


def record(path, errors, offset=0.004):
    time = np.linspace(0, 3e-6, 30001)
    after = time > FALL
    vectors = {"time": time, "v(xdut.hold)": np.where(after, 0.0, VDD)}
    # the bias line dips when the boost turns off and recovers within 300 ns
    dip = np.where(after, 0.07 * np.exp(-(time - FALL) / 60e-9), 0.0)
    vectors["v(xdut.vbn)"] = 0.7 - dip
    for index, error in enumerate(errors):
        vectors[f"v(xdut.gate{index})"] = np.where(after, 0.7 + error, 0.7)
    vectors["v(outp)"] = np.full_like(time, VDD / 2 + offset + 0.01)
    vectors["v(outn)"] = np.full_like(time, VDD / 2 + offset - 0.01)
    write_raw(path, vectors)
    return read_raw(path)


@pytest.mark.parametrize("errors", [(0.3e-3, -0.8e-3), (-0.8e-3, 0.3e-3)])
def test_worst_gate_in_both_orders(tmp_path, errors):
    data = record(tmp_path / "s.raw", errors)
    pairs = [(f"v(xdut.gate{index})", "v(xdut.vbn)") for index in range(2)]
    worst, instant = posts.bias_error_at_hold_fall(data, VDD, pairs)
    assert worst == pytest.approx(0.8e-3, rel=1e-3)
    assert instant == pytest.approx(FALL, abs=1e-9)


def test_bias_read_before_it_recovers_shows_the_dip(tmp_path):
    data = record(tmp_path / "s.raw", (0.0,))
    pairs = [("v(xdut.gate0)", "v(xdut.vbn)")]
    early, _ = posts.bias_error_at_hold_fall(data, VDD, pairs, bias_delay=20e-9)
    assert early == pytest.approx(0.07 * np.exp(-1 / 3), rel=1e-2)


def test_hold_that_never_falls_fails(tmp_path):
    data = record(tmp_path / "s.raw", (0.1e-3,))
    with pytest.raises(stages.MeasurementError, match="never falls"):
        posts.bias_error_at_hold_fall(data, VDD, [("v(xdut.gate0)", "v(xdut.vbn)")], after=2e-6)


@pytest.mark.parametrize("offset", [0.004, -0.004])
def test_common_mode_error_keeps_its_sign(tmp_path, offset):
    data = record(tmp_path / "s.raw", (0.0,), offset=offset)
    assert posts.common_mode_error(data, VDD, 2.1e-6) == pytest.approx(offset, abs=1e-9)


def test_common_mode_window_past_the_record_fails(tmp_path):
    data = record(tmp_path / "s.raw", (0.0,))
    with pytest.raises(stages.MeasurementError, match="does not cover"):
        posts.common_mode_error(data, VDD, 2.99e-6)


WINDOW = 0.9e-6
TONES = np.array([1, 2, 3, 4, 6, 9]) / WINDOW
VOLTAGE_WINDOW = (2.45e-6, 3.35e-6)
CURRENT_WINDOW = (3.65e-6, 4.55e-6)


def loop_record(path, gain=10.0, driver_pole=0.5e6, load_pole=4e6, voltage=2e-3, current=100e-9):
    """Break-point waveforms of a driver -gain/(1 + s/driver_pole) behind 40k into a capacitor."""
    time = np.arange(0, 4.56e-6, 0.1e-9)
    s = 2j * np.pi * TONES
    driver = -gain / (1 + s / (2 * np.pi * driver_pole))
    source = 40e3
    load = 1 / (s / (2 * np.pi * load_pole * source))
    load_voltage = voltage / (1 - driver + source / load)
    node = current / (1 / load + (1 - driver) / source)

    def tones(phasors, start, stop):
        wave = np.zeros_like(time)
        for frequency, value in zip(TONES, phasors):
            wave += np.real(value * np.exp(2j * np.pi * frequency * time))
        return np.where((time >= start) & (time < stop + 1e-9), wave, 0.0)

    x_voltage = tones(load_voltage, 2.15e-6, 3.35e-6)
    y_voltage = tones(load_voltage - voltage, 2.15e-6, 3.35e-6)
    x_voltage += tones(node, 3.35e-6, 4.55e-6)
    y_voltage += tones(node, 3.35e-6, 4.55e-6)
    vectors = {
        "time": time,
        "v(clk)": np.where((time % 5e-9) < 2.5e-9, VDD, 0.0),
        "v(vcmfb_x)": 0.5 + x_voltage,
        "v(vcmfb_y)": 0.5 + y_voltage,
        "i(vix)": tones(node / load, 3.35e-6, 4.55e-6),
        "i(viy)": tones(np.full(len(TONES), current), 3.35e-6, 4.55e-6),
    }
    write_raw(path, vectors)
    s_fine = 2j * np.pi * np.logspace(5, 8, 20001)
    loop = gain / (1 + s_fine / (2 * np.pi * driver_pole)) / (1 + s_fine / (2 * np.pi * load_pole))
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return read_raw(path), abs(s_fine[index]) / (2 * np.pi), 180 + np.degrees(np.angle(loop[index]))


@pytest.mark.parametrize("poles", [(0.5e6, 4e6), (4e6, 0.5e6)])
def test_loop_gain_from_the_break_point(tmp_path, poles):
    data, unity, margin = loop_record(tmp_path / "l.raw", driver_pole=poles[0], load_pole=poles[1])
    figures = posts.loop_gain(data, VDD, TONES, VOLTAGE_WINDOW, CURRENT_WINDOW, 2e-3, 100e-9)
    assert figures["crossover_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_loop_gain_with_the_wrong_tone_amplitude_fails(tmp_path):
    data, _, _ = loop_record(tmp_path / "l.raw", voltage=1e-3)
    with pytest.raises(stages.MeasurementError, match="series voltage"):
        posts.loop_gain(data, VDD, TONES, VOLTAGE_WINDOW, CURRENT_WINDOW, 2e-3, 100e-9)


def test_loop_gain_without_the_current_probe_fails(tmp_path):
    data, _, _ = loop_record(tmp_path / "l.raw")
    del data["i(vix)"]
    with pytest.raises(Exception, match="i\\(vix\\)"):
        posts.loop_gain(data, VDD, TONES, VOLTAGE_WINDOW, CURRENT_WINDOW, 2e-3, 100e-9)


@pytest.mark.parametrize("offset", [0.004, -0.002])
def test_settled_common_mode_keeps_its_sign(tmp_path, offset):
    data = record(tmp_path / "s.raw", (0.0,), offset=offset)
    figures = posts.common_mode(data, VDD, 2.1e-6, (2.5e-6, 2.9e-6))
    assert figures["cm_settled_mv"] == pytest.approx(1e3 * offset, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(1e3 * abs(offset), abs=1e-6)
