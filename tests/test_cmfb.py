import numpy as np
import pytest

from crlpf_measure import cmfb, stages


def response(damping, natural=2 * np.pi * 3e6, interval=5e-9, count=200):
    time = np.arange(count) * interval
    if damping < 1:
        damped = natural * np.sqrt(1 - damping ** 2)
        envelope = np.exp(-damping * natural * time)
        return 0.9 + 0.01 * envelope * (np.cos(damped * time) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * time))
    fast = natural * (damping + np.sqrt(damping ** 2 - 1))
    slow = natural * (damping - np.sqrt(damping ** 2 - 1))
    return 0.9 + 0.01 * (fast * np.exp(-slow * time) - slow * np.exp(-fast * time)) / (fast - slow)


@pytest.mark.parametrize("damping", [0.3, 0.6, 0.9, 1.5])
def test_damping_is_recovered(damping):
    natural, found = cmfb.second_order_fit(response(damping), 5e-9)
    assert found == pytest.approx(damping, rel=1e-3)
    assert natural == pytest.approx(2 * np.pi * 3e6, rel=1e-3)


def test_known_phase_margins():
    # two-pole loop: damping 0.5 is 51.8 degrees, 0.7 is 65.2 degrees
    assert cmfb.phase_margin_deg(0.5) == pytest.approx(51.83, abs=0.05)
    assert cmfb.phase_margin_deg(0.7) == pytest.approx(65.16, abs=0.05)


def test_flat_record_fails():
    with pytest.raises(stages.MeasurementError):
        cmfb.second_order_fit(np.full(50, 0.9), 5e-9)


def test_growing_record_fails():
    time = np.arange(100) * 5e-9
    with pytest.raises(stages.MeasurementError, match="do not settle"):
        cmfb.second_order_fit(0.9 + 1e-3 * np.exp(time / 1e-7) * np.cos(2e7 * time), 5e-9)
