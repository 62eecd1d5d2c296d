import numpy as np
import pytest

from crlpf_measure import blocks, stages
from crlpf_measure.stages import MeasurementError
from tests.cases import block_records as records

STOP = records.STEP_TIME + 1.55e-6


def figures(table, input_step=0.02):
    return blocks.matrix_step_figures(table, records.FIRST_EDGE, records.STEP_TIME, input_step)


def test_ideal_core_gives_its_pole_and_gain():
    table, _ = records.rotor_table(stop=STOP)
    result = figures(table)
    a = records.HISTORY / (records.HISTORY + records.ROTATING)
    assert result["bw_khz"] == pytest.approx(stages.bandwidth([a] * 4) / 1e3, rel=1e-3)
    level = 2 * records.CURRENT * records.PHASE / records.ROTATING
    assert result["gain_db"] == pytest.approx(20 * np.log10(level / 0.02), abs=0.01)


def test_doubled_cr_halves_the_gain_and_moves_the_pole():
    single = figures(records.rotor_table(stop=STOP)[0])
    doubled = figures(records.rotor_table(rotating=2 * records.ROTATING, stop=STOP)[0])
    assert single["gain_db"] - doubled["gain_db"] == pytest.approx(6.02, abs=0.05)
    assert doubled["bw_khz"] > 1.8 * single["bw_khz"]


def test_unequal_history_in_both_orders():
    low, high = records.HISTORY * 0.9, records.HISTORY * 1.1
    forward = figures(records.rotor_table(history=(low, high, low, high), stop=STOP)[0])
    backward = figures(records.rotor_table(history=(high, low, high, low), stop=STOP)[0])
    assert forward["bw_khz"] == pytest.approx(backward["bw_khz"], rel=1e-3)
    assert forward["poles"][0] < forward["poles"][1] and backward["poles"][0] > backward["poles"][1]


def test_swapped_sides_fail():
    table, _ = records.rotor_table(stop=STOP)
    for name in ("g", "h1", "h2", "h3", "h4"):
        table[f"v({name}p)"], table[f"v({name}n)"] = table[f"v({name}n)"], table[f"v({name}p)"]
    with pytest.raises(MeasurementError, match="inverts"):
        figures(table)


def test_short_record_fails():
    table, _ = records.rotor_table(stop=records.STEP_TIME + 1.0e-6)
    with pytest.raises(MeasurementError, match="ends before"):
        figures(table)
