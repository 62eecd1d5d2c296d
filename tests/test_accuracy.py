import pytest

from crlpf_measure import accuracy
from crlpf_measure.stages import MeasurementError

DECK = """crlpf step
.include $ROOT/benches/fixture.spice
.options klu bypass=0 reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13
.param tone=0.1
.tran 1n 7.46u 0 uic
.end
"""

SPECS = [
    {"name": "bandwidth", "figure": "step.bw_khz", "min": 450, "max": 550},
    {"name": "power", "figure": "step.power_mw", "max": 3, "corners": ["tt"]},
    {"name": "cm_settling", "figure": "startup.cm_error_mv", "max": 10},
    {"name": "cm_settling_mismatch", "figure": "startup.cm_error_mv", "max": 10, "samples": 6},
    {"name": "noise_stretch", "figure": "step.bw_khz", "max": 14, "stretch": True},
]


def test_tolerances_replaced_and_other_options_kept():
    text = accuracy.with_tolerances(DECK, {"bypass": "0", "reltol": "1e-4"})
    line = [line for line in text.splitlines() if line.startswith(".options")]
    assert line == [".options klu bypass=0 reltol=1e-4"]
    assert ".param tone=0.1" in text
    assert text.splitlines()[0] == "crlpf step"


def test_default_variant_drops_every_tolerance():
    text = accuracy.with_tolerances(DECK, accuracy.VARIANTS["default"])
    assert "reltol" not in text and "vntol" not in text and "chgtol" not in text
    assert ".options klu bypass=0" in text


def test_deck_without_tolerances_fails():
    with pytest.raises(MeasurementError):
        accuracy.with_tolerances(DECK.replace(".options klu bypass=0 reltol=2e-3 vntol=1e-5 "
                                              "abstol=1e-10 chgtol=1e-13", ".options klu"), {})


def test_printed_figures_last_value_wins():
    text = "cpu_s = 12\nnote: x = 3\nbw_khz = 501.7\nbw_khz = 499.5\ngain_db = -1.5e+00\nbad = 1.2.3\n"
    figures = accuracy.printed_figures(text)
    assert figures == {"cpu_s": 12.0, "bw_khz": 499.5, "gain_db": -1.5}


def test_rows_follow_corners_and_skip_stretch_and_samples():
    assert [row[0] for row in accuracy.rows_for(SPECS, "step", "tt")] == ["bandwidth", "power"]
    assert [row[0] for row in accuracy.rows_for(SPECS, "step", "ff_hot")] == ["bandwidth"]
    assert [row[0] for row in accuracy.rows_for(SPECS, "startup", "tt")] == ["cm_settling"]


@pytest.mark.parametrize("value, expected", [(460.0, 10.0), (530.0, 20.0), (440.0, -10.0)])
def test_margin_to_the_nearer_limit(value, expected):
    assert accuracy.margin(value, 450, 550) == pytest.approx(expected)
    assert accuracy.margin(2.0, None, 3) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(0.3, -0.9), (-0.9, 0.3)])
def test_largest_move_of_either_variant(first, second):
    rows = accuracy.rows_for(SPECS, "startup", "tt")
    lines = accuracy.compare({"cm_error_mv": 4.0}, {"default": {"cm_error_mv": 4.0 + first},
                                                   "fine": {"cm_error_mv": 4.0 + second}}, rows)
    assert lines[0]["largest"] == pytest.approx(0.9)
    assert lines[0]["margin"] == pytest.approx(6.0)
    assert lines[0]["verdict"] == "moves too far"
    assert lines[0]["moves"]["default"] == pytest.approx(first)


def test_small_move_holds_and_missed_row_is_named():
    rows = accuracy.rows_for(SPECS, "startup", "tt")
    held = accuracy.compare({"cm_error_mv": 4.0}, {"default": {"cm_error_mv": 4.5}}, rows)
    assert held[0]["verdict"] == "holds"
    missed = accuracy.compare({"cm_error_mv": 10.8}, {"default": {"cm_error_mv": 10.7}}, rows)
    assert missed[0]["verdict"] == "row missed"
    rows = [("phase_overlap", "overlap_max_ps", None, 0)]
    assert accuracy.compare({"overlap_max_ps": 0.0}, {"default": {"overlap_max_ps": 0.0}},
                            rows)[0]["verdict"] == "holds"
    assert accuracy.compare({"overlap_max_ps": 0.0}, {"default": {"overlap_max_ps": 3.0}},
                            rows)[0]["verdict"] == "moves too far"


def test_figure_missing_from_one_run_fails():
    rows = accuracy.rows_for(SPECS, "startup", "tt")
    with pytest.raises(MeasurementError):
        accuracy.compare({"cm_error_mv": 4.0}, {"default": {}}, rows)
    with pytest.raises(MeasurementError):
        accuracy.compare({}, {"default": {"cm_error_mv": 4.0}}, rows)


def test_figure_that_no_run_printed_is_listed():
    rows = accuracy.rows_for(SPECS, "startup", "tt")
    lines = accuracy.compare({}, {"default": {}}, rows)
    assert lines == [{"row": "cm_settling", "figure": "cm_error_mv", "verdict": "not printed"}]
