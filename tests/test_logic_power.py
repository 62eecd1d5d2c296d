import numpy as np
import pytest

from crlpf_measure import posts
from crlpf_measure.rawfile import RawFileError, read_raw, write_raw
from crlpf_measure.stages import MeasurementError

VDD = 1.8
PHASE = 5e-9
STEP = 1.9525e-6
WINDOW_START = STEP - 20 * 6 * PHASE
HOLD_FALL = 1.0125e-6


def record(path, order=1, hot=1, hold_fall=HOLD_FALL, err_at=None, drop=(), running=1e-4, window=2e-4):
    """Sequencer record: the clock rises at every phase start and q steps round the ring.

    The supply draws running amps, and window amps inside the power window.
    """
    time = np.arange(0, 1.96e-6, 0.25e-9)
    phase = np.floor(time / PHASE).astype(int)
    clock = np.where(time % PHASE < 0.5 * PHASE, VDD, 0.0)
    vectors = {"time": time, "v(clk)": clock}
    for k in range(6):
        high = np.zeros_like(time)
        for shift in range(hot):
            high += (order * phase + shift) % 6 == k
        vectors[f"v(q{k})"] = VDD * (high > 0)
    vectors["v(hq)"] = np.where(time < hold_fall, VDD, 0.0)
    vectors["v(err)"] = np.where(time > err_at, VDD, 0.0) if err_at else np.zeros_like(time)
    inside = (time >= WINDOW_START) & (time <= STEP)
    vectors["i(vdd)"] = -np.where(inside, window, running)
    for name in drop:
        del vectors[name]
    write_raw(path, vectors)
    return read_raw(path)


def test_power_is_the_window_mean(tmp_path):
    data = record(tmp_path / "logic.raw")
    assert posts.supply_power(data, VDD, STEP) == pytest.approx(1e3 * VDD * 2e-4, rel=1e-3)


def test_supply_sign_is_checked(tmp_path):
    data = record(tmp_path / "logic.raw", window=-2e-4)
    with pytest.raises(MeasurementError, match="no power"):
        posts.supply_power(data, VDD, STEP)


def test_running_ring_passes(tmp_path):
    posts.check_ring(record(tmp_path / "logic.raw"), VDD, STEP)


def test_reversed_ring_fails(tmp_path):
    with pytest.raises(MeasurementError, match="order"):
        posts.check_ring(record(tmp_path / "logic.raw", order=-1), VDD, STEP)


def test_two_hot_ring_fails(tmp_path):
    with pytest.raises(MeasurementError, match="one-hot"):
        posts.check_ring(record(tmp_path / "logic.raw", hot=2), VDD, STEP)


def test_hold_still_high_fails(tmp_path):
    with pytest.raises(MeasurementError, match="hq"):
        posts.check_ring(record(tmp_path / "logic.raw", hold_fall=1.6e-6), VDD, STEP)


def test_error_flag_fails(tmp_path):
    with pytest.raises(MeasurementError, match="err"):
        posts.check_ring(record(tmp_path / "logic.raw", err_at=1.5e-6), VDD, STEP)


def test_missing_output_fails(tmp_path):
    with pytest.raises(RawFileError, match="q3"):
        posts.check_ring(record(tmp_path / "logic.raw", drop=["v(q3)"]), VDD, STEP)


def test_short_record_fails(tmp_path):
    data = record(tmp_path / "logic.raw")
    with pytest.raises(MeasurementError):
        posts.supply_power(data, VDD, 2.2e-6)
