import numpy as np
import pytest

from crlpf_measure import blocks, stages
from crlpf_measure.stages import MeasurementError
from tests.cases.block_records import (CURRENT, FIRST_EDGE, HISTORY, LEAD, PHASE, RESET, ROTATING, STEP_TIME,
                                       figures, rotor_table, run_post, write_table)


def measure(table):
    return blocks.rotor_figures(table, FIRST_EDGE, STEP_TIME, CURRENT)


@pytest.fixture(scope="module")
def nominal():
    table, records = rotor_table()
    return table, records, measure(table)


def test_samples_are_the_phase_end_values(nominal):
    table, records, _ = nominal
    edges, times, samples = blocks.phase_end_samples(table, FIRST_EDGE)
    assert edges[0] == pytest.approx(FIRST_EDGE + PHASE)
    assert np.allclose(times, edges - LEAD)
    for name, record in zip(("g", "h1", "h2", "h3", "h4"), records):
        assert np.allclose(samples[name], record[: len(times)], rtol=0, atol=1e-12)


def test_known_cr_ch_and_pole(nominal):
    _, _, values = nominal
    a = HISTORY / (HISTORY + ROTATING)
    assert values["cr_eff_pf"] == pytest.approx(ROTATING * 1e12, rel=1e-9)
    assert values["a_mean"] == pytest.approx(a, abs=1e-12)
    assert values["ch_eff_pf"] == pytest.approx(HISTORY * 1e12, rel=1e-9)
    assert values["ch_over_cr"] == pytest.approx(27.2, rel=1e-9)
    assert values["pole_mhz"] == pytest.approx(-np.log(a) / (2 * np.pi * PHASE) / 1e6, rel=1e-9)
    assert values["gain_db_at_1ms"] == pytest.approx(20 * np.log10(1e-3 * PHASE / ROTATING), abs=1e-9)
    # the record's ramp ends at the sampling instant, so the slope reads Cr (T - lead) / T
    assert values["cr_with_g_pf"] == pytest.approx(ROTATING * 1e12 * (PHASE - LEAD) / PHASE, rel=1e-9)


def test_each_stage_fits_exactly(nominal):
    _, _, values = nominal
    a = HISTORY / (HISTORY + ROTATING)
    assert len(values["stages"]) == 4
    for ratio, weight, rms in values["stages"]:
        assert ratio == pytest.approx(a, abs=1e-12)
        assert weight == pytest.approx(1 - a, abs=1e-12)
        assert rms < 1e-12


def test_unequal_stages_stay_in_place():
    history = (20 * ROTATING, 27.2 * ROTATING, 35 * ROTATING, 27.2 * ROTATING)
    values = measure(rotor_table(history=history)[0])
    ratios = [ratio for ratio, _, _ in values["stages"]]
    assert ratios == pytest.approx([h / (h + ROTATING) for h in history], abs=1e-12)
    assert values["a_mean"] == pytest.approx(np.mean(ratios), abs=1e-15)


def test_doubled_cr():
    values = measure(rotor_table(rotating=2 * ROTATING)[0])
    assert values["cr_eff_pf"] == pytest.approx(2 * ROTATING * 1e12, rel=1e-9)
    assert values["ch_eff_pf"] == pytest.approx(HISTORY * 1e12, rel=1e-9)


def test_reversed_current_fails():
    with pytest.raises(MeasurementError, match="wrong sign"):
        measure(rotor_table(current=-CURRENT)[0])


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="short of the step plus 1.2 us"):
        measure(rotor_table(stop=1300e-9)[0])


def test_cr_reads_high_when_integration_runs_past_the_sample():
    # the bias of the present sampling instant, pinned
    delay = 0.3e-9
    values = measure(rotor_table(delay=delay)[0])
    bias = (PHASE - RESET) / (PHASE - delay - LEAD)
    assert values["cr_eff_pf"] == pytest.approx(ROTATING * 1e12 * bias, rel=1e-9)


@pytest.mark.xfail(strict=True, reason="g is sampled 0.15 ns before the clock edge, but the integrating Cr "
                   "stays on g until its switch opens after the drivers' delay, so cr_eff reads high")
def test_cr_when_integration_runs_past_the_sample():
    values = measure(rotor_table(delay=0.3e-9)[0])
    assert values["cr_eff_pf"] == pytest.approx(ROTATING * 1e12, rel=1e-2)


def test_stage_rms_is_in_volts():
    rng = np.random.default_rng(3)
    upstream = 0.05 * np.ones(200)
    output = np.zeros(200)
    for n in range(1, 200):
        output[n] = 0.9 * output[n - 1] + 0.1 * upstream[n - 1]
    output = output + 20e-6 * rng.standard_normal(200)
    (a, b, rms), = blocks.stage_chain([upstream, output])
    design = np.column_stack([output[:-1], upstream[:-1]])
    coefficients, *_ = np.linalg.lstsq(design, output[1:], rcond=None)
    residual = output[1:] - design @ coefficients
    assert (a, b) == pytest.approx(tuple(coefficients), rel=1e-12)
    assert rms == pytest.approx(np.sqrt(np.mean(residual ** 2)), rel=1e-9)
    assert rms == pytest.approx(stages.fit_stage(output, upstream)[2] * np.ptp(output), rel=1e-12)
    assert 15e-6 < rms < 40e-6


def test_still_stage_fails():
    with pytest.raises(MeasurementError, match="does not move"):
        blocks.stage_chain([np.linspace(0, 1, 50), np.zeros(50)])


def test_capacitance_helpers():
    assert blocks.rotating_capacitance(np.full(30, 0.1), 10e-6) == pytest.approx(1e-12)
    assert blocks.history_capacitance(1e-12, 0.75) == pytest.approx(3e-12)
    assert blocks.pole_frequency(np.exp(-2 * np.pi * PHASE * 1e6)) == pytest.approx(1e6)
    with pytest.raises(MeasurementError, match="too few settled"):
        blocks.rotating_capacitance(np.full(19, 0.1), 10e-6)
    with pytest.raises(MeasurementError, match="not between 0 and 1"):
        blocks.history_capacitance(1e-12, 1.0)


def test_post_prints_the_figures(nominal, tmp_path, monkeypatch, capsys):
    table, _, _ = nominal
    write_table(tmp_path / "rotor.txt", table)
    message, output, _ = run_post("rotor_post.py", tmp_path, monkeypatch, capsys)
    assert message is None
    values = figures(output)
    assert list(values)[:3] == ["a1", "b1", "fit_rms1_uv"]
    assert len(values) == 12 + 7
    assert values["a4"] == "0.96454"
    assert values["b2"] == "0.03546"
    assert values["fit_rms3_uv"] == "0.00"
    assert values["cr_eff_pf"] == "1.7000"
    assert values["cr_with_g_pf"] == "1.6490"
    assert values["ch_eff_pf"] == "46.240"
    assert values["ch_over_cr"] == "27.200"
    assert values["gain_db_at_1ms"] == f"{20 * np.log10(1e-3 * PHASE / ROTATING):.3f}"


def test_post_fails_on_cut_line(nominal, tmp_path, monkeypatch, capsys):
    table, _, _ = nominal
    write_table(tmp_path / "rotor.txt", table)
    lines = (tmp_path / "rotor.txt").read_text().splitlines()
    lines[1200] = lines[1200][:40]
    (tmp_path / "rotor.txt").write_text("\n".join(lines) + "\n")
    message, output, _ = run_post("rotor_post.py", tmp_path, monkeypatch, capsys)
    assert message.startswith("rotor_post: ") and "rotor.txt:1201: " in message
    assert output == ""


def test_post_fails_without_table(tmp_path, monkeypatch, capsys):
    message, _, _ = run_post("rotor_post.py", tmp_path, monkeypatch, capsys)
    assert "rotor.txt: cannot be read" in message
