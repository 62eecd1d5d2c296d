import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from crlpf_measure import charge
from crlpf_measure.stages import MeasurementError

G_ALONE = 0.39e-12
ROTATING = [1.675e-12, 1.70e-12, 1.65e-12, 1.675e-12, 1.60e-12, 1.69e-12]
HISTORY = [42.4e-12, 42.0e-12, 43.0e-12, 42.6e-12]
ON_RESISTANCE = 430.0
STEP = 2e-12


def pulse(time, start, amplitude, width, edge=0.1e-9):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - edge - width) / edge, 0, 1)
    return amplitude * (rise - fall)


def synthetic_table(rotating=ROTATING, history=HISTORY):
    """The deck's record for known capacitances: each node integrates its own current."""
    time = np.arange(0, 146e-9, STEP)
    g_current = pulse(time, 2e-9, 20e-6, 1.3e-9) - pulse(time, 5e-9, 20e-6, 1.3e-9)
    for slot in range(12):
        g_current += pulse(time, charge.FIRST_SLOT + slot * charge.SLOT + 3.2e-9, 100e-6, 0.7e-9)
    load = np.full(time.size, G_ALONE)
    for slot in range(12):
        start = charge.FIRST_SLOT + slot * charge.SLOT + 0.2e-9
        inside = (time >= start) & (time < start + charge.SLOT - 0.4e-9)
        load[inside] += rotating[slot % 6]
    table = {"time": time, "i(vmg)": g_current}
    steps = np.diff(time) * (g_current[1:] + g_current[:-1]) / 2 / load[1:]
    # the switch drop shows only while current flows
    table["v(g)"] = 0.9 + np.concatenate(([0], np.cumsum(steps))) + g_current * ON_RESISTANCE
    for index, value in enumerate(history, start=1):
        current = pulse(time, 5.5e-9, 80e-6, 5.9e-9) - pulse(time, 13.5e-9, 80e-6, 5.9e-9)
        table[f"i(vmh{index})"] = current
        table[f"v(h{index})"] = 0.9 + np.concatenate(([0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2))) / value
    return table


@pytest.fixture(scope="module")
def figures():
    return charge.rotor_capacitances(synthetic_table())


def test_known_capacitances(figures):
    assert figures["g_alone"] == pytest.approx(G_ALONE, rel=1e-6)
    assert figures["rotating"] == pytest.approx(ROTATING, rel=1e-6)
    assert figures["history"] == pytest.approx(HISTORY, rel=1e-6)


def test_spreads(figures):
    ratios = [ch / cr for ch in HISTORY for cr in ROTATING]
    assert figures["cr_spread_pct"] == pytest.approx(0.10e-12 / np.mean(ROTATING) * 100, rel=1e-5)
    assert figures["ratio_spread_pct"] == pytest.approx((max(ratios) - min(ratios)) / np.mean(ratios) * 100, rel=1e-5)
    assert figures["ratio_mean"] == pytest.approx(np.mean(ratios), rel=1e-6)


def test_each_cr_keeps_its_own_slot():
    shifted = ROTATING[1:] + ROTATING[:1]
    values = charge.rotor_capacitances(synthetic_table(rotating=shifted))
    assert values["rotating"] == pytest.approx(shifted, rel=1e-6)


def test_spread_in_both_orders():
    assert charge.spread_pct([1.0, 1.1, 0.9]) == pytest.approx(20.0)
    assert charge.spread_pct([0.9, 1.1, 1.0]) == pytest.approx(20.0)
    assert charge.spread_pct([1.1, 1.0, 0.9]) == pytest.approx(20.0)


def test_sign_and_window_errors():
    table = synthetic_table()
    time, voltage, current = table["time"], table["v(g)"], table["i(vmg)"]
    with pytest.raises(MeasurementError):
        charge.step_capacitance(time, voltage, -current, *charge.OFF_WINDOW)
    with pytest.raises(MeasurementError):
        charge.step_capacitance(time, voltage, current, charge.OFF_WINDOW[1], charge.OFF_WINDOW[0])
    with pytest.raises(MeasurementError):
        charge.step_capacitance(time, voltage, current, 140e-9, 150e-9)
    with pytest.raises(MeasurementError):
        charge.step_capacitance(time, voltage, current, 0.1e-9, 1.0e-9)


def test_truncated_record_fails():
    table = synthetic_table()
    short = {name: values[: values.size // 2] for name, values in table.items()}
    with pytest.raises(MeasurementError):
        charge.rotor_capacitances(short)


def test_missing_vector_fails():
    table = synthetic_table()
    del table["i(vmh3)"]
    with pytest.raises(MeasurementError):
        charge.rotor_capacitances(table)


def write_record(path, table):
    names = ["time", "v(g)", "i(vmg)"] + [f"{kind}{index})" for index in range(1, 5)
                                          for kind in ("v(h", "i(vmh")]
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")


def run_post(folder):
    post = Path(__file__).resolve().parents[1] / "benches" / "rotor_cr_post.py"
    return subprocess.run([sys.executable, str(post)],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    write_record(tmp_path / "rotor_cr.txt", synthetic_table())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["cr2_pf"]) == pytest.approx(1.65, abs=1e-5)
    assert float(printed["ch3_pf"]) == pytest.approx(43.0, abs=1e-4)
    assert float(printed["cr_spread_pct"]) == pytest.approx(0.10e-12 / np.mean(ROTATING) * 100, abs=1e-4)


def test_post_fails_on_garbled_record(tmp_path):
    path = tmp_path / "rotor_cr.txt"
    write_record(path, synthetic_table())
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000][:40]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr


def test_post_fails_without_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
