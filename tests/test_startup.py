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
