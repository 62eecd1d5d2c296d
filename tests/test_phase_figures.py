import pytest

from crlpf_measure import blocks
from crlpf_measure.stages import MeasurementError
from tests.cases.block_records import (LEVEL_N, LEVEL_P, VDD, VTH_N, VTH_P, figures, phase_table, ring,
                                       run_post, write_run_log, write_table)

# reload from 3 to 0 after span 9, a hold after span 13
ORDER = [0, 1, 2, 3, 4, 5, 0, 1, 2, 3, 0, 1, 2, 3, 4, 5, 0, 1]
JUMP = 9
HOLD = 13


def measure(gaps=None, p_extra=None, q_order=None, order=ORDER, vth_p=VTH_P, **options):
    gaps = {JUMP: 600e-12, **(gaps or {})}
    spans = ring(order, gaps=gaps, holds={HOLD: 20e-9}, p_extra=p_extra, q_order=q_order)
    return blocks.phase_figures(phase_table(*spans, **options), VDD, VTH_N, vth_p)


def test_levels():
    assert blocks.switch_levels(1.8, 0.6, -0.8) == pytest.approx((1.4, 0.2))
    assert blocks.switch_levels(1.62, 0.74, 1.04) == pytest.approx((1.45, -0.13))


def test_nominal_ring():
    values = measure()
    assert values["level_n_v"] == pytest.approx(LEVEL_N)
    assert values["level_p_v"] == pytest.approx(LEVEL_P)
    assert values["gap_min_ps"] == pytest.approx(250.0, abs=1e-4)
    assert values["gap_max_ps"] == pytest.approx(250.0, abs=1e-4)
    assert values["overlap_max_ps"] == 0.0
    assert values["gap_jump_max_ps"] == pytest.approx(600.0, abs=1e-4)
    # 18 spans, one hold skipped
    assert values["transitions"] == 16
    assert values["fired_in_order"] == 1


@pytest.mark.parametrize("narrow, wide", [(2, 11), (11, 2)])
def test_smallest_and_largest_gap_in_either_order(narrow, wide):
    values = measure(gaps={narrow: 180e-12, wide: 320e-12})
    assert values["gap_min_ps"] == pytest.approx(180.0, abs=1e-4)
    assert values["gap_max_ps"] == pytest.approx(320.0, abs=1e-4)
    assert values["overlap_max_ps"] == 0.0


@pytest.mark.parametrize("first, second", [(700e-12, 900e-12), (900e-12, 700e-12)])
def test_largest_jump_in_either_order(first, second):
    # a second jump: span 4 fires 3 instead of 5
    order = ORDER[:5] + [3] + ORDER[6:]
    values = measure(order=order, gaps={4: first, JUMP: second})
    assert values["gap_jump_max_ps"] == pytest.approx(900.0, abs=1e-4)


@pytest.mark.parametrize("large, small", [(3, 15), (15, 3)])
def test_largest_overlap_in_either_order(large, small):
    values = measure(gaps={large: -80e-12, small: -30e-12})
    assert values["overlap_max_ps"] == pytest.approx(80.0, abs=1e-4)
    assert values["gap_min_ps"] == pytest.approx(-80.0, abs=1e-4)


def test_p_side_that_ends_late_shrinks_the_gap():
    values = measure(p_extra={6: (0.0, 60e-12)})
    assert values["gap_min_ps"] == pytest.approx(190.0, abs=1e-4)
    assert values["gap_max_ps"] == pytest.approx(250.0, abs=1e-4)


def test_p_side_that_starts_early_shrinks_the_gap_before():
    values = measure(p_extra={6: (300e-12, 0.0)})
    assert values["overlap_max_ps"] == pytest.approx(50.0, abs=1e-4)
    assert values["gap_min_ps"] == pytest.approx(-50.0, abs=1e-4)


def test_p_side_ignored_when_it_cannot_conduct():
    # vdd/2 - 1.1 + 0.1 is below ground
    values = measure(p_extra={6: (0.0, 60e-12)}, vth_p=-1.1)
    assert values["level_p_v"] < 0
    assert values["gap_min_ps"] == pytest.approx(250.0, abs=1e-4)


# with 100 ps ramps, mid-rail lies 27.8 ps from the n level and 38.9 ps from the p level
MID_SKEW = 100.0 * (VDD - LEVEL_N - LEVEL_P) / VDD


def test_edge_skews_of_aligned_lines():
    values = measure()
    assert values["pair_skew_off_ps"] == pytest.approx(0.0, abs=1e-4)
    assert values["pair_skew_on_ps"] == pytest.approx(0.0, abs=1e-4)
    assert values["pair_skew_mid_off_ps"] == pytest.approx(MID_SKEW, abs=1e-4)
    assert values["pair_skew_mid_on_ps"] == pytest.approx(-MID_SKEW, abs=1e-4)


def test_p_line_that_opens_late_reads_a_positive_skew():
    values = measure(p_extra={i: (0.0, 60e-12) for i in range(len(ORDER))})
    assert values["pair_skew_off_ps"] == pytest.approx(60.0, abs=1e-4)
    assert values["pair_skew_on_ps"] == pytest.approx(0.0, abs=1e-4)
    assert values["pair_skew_mid_off_ps"] == pytest.approx(MID_SKEW + 60.0, abs=1e-4)


def test_p_line_that_closes_early_reads_a_negative_skew():
    values = measure(p_extra={i: (40e-12, 0.0) for i in range(len(ORDER))})
    assert values["pair_skew_on_ps"] == pytest.approx(-40.0, abs=1e-4)
    assert values["pair_skew_off_ps"] == pytest.approx(0.0, abs=1e-4)


def test_edge_skew_is_the_median_over_the_edges():
    values = measure(p_extra={5: (0.0, 200e-12), 6: (150e-12, 0.0)})
    assert values["pair_skew_off_ps"] == pytest.approx(0.0, abs=1e-4)
    assert values["pair_skew_on_ps"] == pytest.approx(0.0, abs=1e-4)


def test_no_level_skew_when_the_p_side_cannot_conduct():
    values = measure(vth_p=-1.1)
    assert "pair_skew_off_ps" not in values
    assert "pair_skew_on_ps" not in values
    assert values["pair_skew_mid_off_ps"] == pytest.approx(MID_SKEW, abs=1e-4)


def test_swapped_firing_is_out_of_order():
    order = list(ORDER)
    order[2], order[3] = order[3], order[2]
    values = measure(order=order, q_order=ORDER)
    assert values["fired_in_order"] == 0
    assert values["ph_sequence"][:5] == [0, 1, 3, 2, 4]
    assert values["q_sequence"][:5] == [0, 1, 2, 3, 4]


def test_driver_power():
    # 0.5 mA plus 0.1 pC in the window
    values = measure(spike_charge=0.1e-12)
    assert values["driver_power_mw"] == pytest.approx(1e3 * VDD * (0.5e-3 + 0.1e-12 / 30e-9), rel=1e-9)


def test_spike_outside_the_window_is_not_counted():
    values = measure(spike_charge=0.1e-12, spike_time=70e-9)
    assert values["driver_power_mw"] == pytest.approx(1e3 * VDD * 0.5e-3, rel=1e-9)


def test_too_few_spans_fail():
    with pytest.raises(MeasurementError, match="only 11 conduction spans"):
        measure(order=ORDER[:11])


def test_ring_without_jump_fails():
    with pytest.raises(MeasurementError, match="16 rotation and 0 jump"):
        measure(order=[k % 6 for k in range(18)], gaps={JUMP: 250e-12})


def test_missing_phase_fails():
    table = phase_table(*ring(ORDER, gaps={JUMP: 600e-12}))
    del table["v(ph4_b)"]
    with pytest.raises(MeasurementError, match=r"no vector v\(ph4_b\)"):
        blocks.phase_figures(table, VDD, VTH_N, VTH_P)


def write_folder(folder, **options):
    spans = ring(ORDER, gaps={JUMP: 600e-12, 3: 200e-12}, holds={HOLD: 20e-9})
    write_table(folder / "phases.txt", phase_table(*spans, **options))
    write_run_log(folder / "run.log")


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path)
    message, output, _ = run_post("phases_post.py", tmp_path, monkeypatch, capsys)
    assert message is None
    assert figures(output) == {
        "level_n_v": "1.4000",
        "level_p_v": "0.2000",
        "gap_min_ps": "200.0",
        "gap_max_ps": "250.0",
        "overlap_max_ps": "0.0",
        "gap_jump_max_ps": "600.0",
        "transitions": "16",
        "fired_in_order": "1",
        "driver_power_mw": "0.9000",
        "pair_skew_off_ps": "0.0",
        "pair_skew_on_ps": "0.0",
        "pair_skew_mid_off_ps": f"{MID_SKEW:.1f}",
        "pair_skew_mid_on_ps": f"{-MID_SKEW:.1f}",
    }


def test_post_fails_without_thresholds(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path)
    (tmp_path / "run.log").write_text("vth_n_v = 0.6\n")
    message, output, _ = run_post("phases_post.py", tmp_path, monkeypatch, capsys)
    assert message.startswith("phases_post: ") and "printed no vth_p_v" in message
    assert output == ""


def test_post_fails_without_log(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path)
    (tmp_path / "run.log").unlink()
    message, _, _ = run_post("phases_post.py", tmp_path, monkeypatch, capsys)
    assert "run.log is missing" in message


def test_post_fails_on_truncated_table(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path)
    lines = (tmp_path / "phases.txt").read_text().splitlines()
    (tmp_path / "phases.txt").write_text("\n".join(lines[:900]) + "\n")
    message, output, _ = run_post("phases_post.py", tmp_path, monkeypatch, capsys)
    assert "899 rows, at least 1000" in message
    assert output == ""


def test_post_fails_without_vdd(tmp_path, monkeypatch, capsys):
    write_folder(tmp_path)
    message, _, _ = run_post("phases_post.py", tmp_path, monkeypatch, capsys, vdd=float("nan"))
    assert "SIGNOFF_VDD not set" in message
