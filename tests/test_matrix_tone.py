import numpy as np
import pytest

from crlpf_measure import blocks
from crlpf_measure.stages import MeasurementError

FIRST_EDGE = 7e-9
WINDOW = (2e-6, 12e-6)


def tone_record(g_harmonics, h4_harmonics, stop=12.05e-6, step=0.05e-9, early=0.3):
    """Differential g and h4 held constant through each phase, as a sampler sees them.

    Before the window the fundamental is larger by early, so a fit that
    strays outside the window reads the wrong amplitude.
    """
    time = np.arange(0, stop, step)
    held = FIRST_EDGE + np.floor((time - FIRST_EDGE) / 5e-9) * 5e-9
    table = {"time": time}
    for name, harmonics in (("g", g_harmonics), ("h4", h4_harmonics)):
        signal = 1e-3 + 20.0 * (held - 7e-6)
        for k, amplitude in enumerate(harmonics, 1):
            signal = signal + amplitude * np.sin(2 * np.pi * k * 100e3 * held + 0.4 * k)
        signal = signal + np.where(held < WINDOW[0] - 10e-9, early * harmonics[0], 0.0) * np.sin(2 * np.pi * 100e3 * held)
        table[f"v({name}p)"] = 0.81 + signal / 2
        table[f"v({name}n)"] = 0.81 - signal / 2
    return table


def test_known_harmonics_in_both_orders():
    table = tone_record([40e-3, 4e-6, 0.4e-6], [150e-3, 1.5e-6, 15e-6])
    figures = blocks.matrix_tone_figures(table, FIRST_EDGE, WINDOW)
    assert figures["g"]["tone_mv"] == pytest.approx(40.0, rel=1e-4)
    assert figures["g"]["hd2_dbc"] == pytest.approx(-80.0, abs=0.05)
    assert figures["g"]["hd3_dbc"] == pytest.approx(-100.0, abs=0.05)
    assert figures["h4"]["tone_mv"] == pytest.approx(150.0, rel=1e-4)
    assert figures["h4"]["hd2_dbc"] == pytest.approx(-100.0, abs=0.05)
    assert figures["h4"]["hd3_dbc"] == pytest.approx(-80.0, abs=0.05)


def test_swapped_sides_keep_the_tone():
    table = tone_record([40e-3, 4e-6, 0.4e-6], [150e-3, 1.5e-6, 15e-6])
    for name in ("g", "h4"):
        table[f"v({name}p)"], table[f"v({name}n)"] = table[f"v({name}n)"], table[f"v({name}p)"]
    figures = blocks.matrix_tone_figures(table, FIRST_EDGE, WINDOW)
    assert figures["h4"]["hd3_dbc"] == pytest.approx(-80.0, abs=0.05)


def test_window_of_broken_periods_fails():
    table = tone_record([40e-3, 0, 0], [150e-3, 0, 0])
    with pytest.raises(MeasurementError, match="whole number"):
        blocks.matrix_tone_figures(table, FIRST_EDGE, (2e-6, 11.5e-6))


def test_short_record_fails():
    table = tone_record([40e-3, 0, 0], [150e-3, 0, 0], stop=9e-6)
    with pytest.raises(MeasurementError, match="ends before"):
        blocks.matrix_tone_figures(table, FIRST_EDGE, WINDOW)


def test_missing_vector_fails():
    table = tone_record([40e-3, 0, 0], [150e-3, 0, 0])
    del table["v(h4n)"]
    with pytest.raises(MeasurementError, match="no vector"):
        blocks.matrix_tone_figures(table, FIRST_EDGE, WINDOW)
