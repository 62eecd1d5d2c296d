import json
import subprocess
import sys
from pathlib import Path

import pytest

from crlpf_measure import flow
from crlpf_measure.stages import MeasurementError
from tests.cases import flow_reports

ROOT = Path(__file__).resolve().parents[1]


def test_known_figures(tmp_path):
    figures = flow.figures(flow_reports.write(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(0.5727)
    assert figures["hold_slack_ns"] == pytest.approx(0.1215)
    assert figures["violations"] == 0


def test_negative_slack_stays_negative(tmp_path):
    figures = flow.timing(flow_reports.write(tmp_path, setup=-0.231, hold=-0.012))
    assert figures["setup_slack_ns"] == pytest.approx(-0.231)
    assert figures["hold_slack_ns"] == pytest.approx(-0.012)


def test_setup_and_hold_not_swapped(tmp_path):
    figures = flow.timing(flow_reports.write(tmp_path, setup=1.5, hold=0.25))
    assert figures["setup_slack_ns"] == pytest.approx(1.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.25)


def test_violations_after_the_last_iteration(tmp_path):
    figures = flow.violations(flow_reports.write(tmp_path, drc=(0, 3), antenna=(0, 2)))
    assert figures == {"drc_violations": 3, "antenna_nets": 2, "violations": 5}


def test_violations_cleared_by_the_last_iteration(tmp_path):
    assert flow.violations(flow_reports.write(tmp_path, drc=(40, 0), antenna=(5, 0)))["violations"] == 0


def test_missing_work_folder(tmp_path):
    with pytest.raises(MeasurementError):
        flow.figures(tmp_path / "nothing")


@pytest.mark.parametrize(
    "report",
    ["logs/sky130hd/crlpf_logic/base/6_report.json",
     "logs/sky130hd/crlpf_logic/base/5_2_route.log",
     "reports/sky130hd/crlpf_logic/base/6_finish.rpt"],
)
def test_missing_report(tmp_path, report):
    flow_reports.write(tmp_path)
    (tmp_path / report).unlink()
    with pytest.raises(MeasurementError):
        flow.figures(tmp_path)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_missing_slack(tmp_path, key):
    flow_reports.write(tmp_path)
    path = tmp_path / "logs" / flow_reports.FOLDER / "6_report.json"
    metrics = json.loads(path.read_text())
    del metrics[key]
    path.write_text(json.dumps(metrics))
    with pytest.raises(MeasurementError):
        flow.timing(tmp_path)


@pytest.mark.parametrize("value", ["ERR", None, float("inf")])
def test_slack_not_a_number(tmp_path, value):
    flow_reports.write(tmp_path)
    path = tmp_path / "logs" / flow_reports.FOLDER / "6_report.json"
    metrics = json.loads(path.read_text())
    metrics["finish__timing__setup__ws"] = value
    path.write_text(json.dumps(metrics))
    with pytest.raises(MeasurementError):
        flow.timing(tmp_path)


def test_truncated_metrics(tmp_path):
    flow_reports.write(tmp_path)
    path = tmp_path / "logs" / flow_reports.FOLDER / "6_report.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(MeasurementError):
        flow.timing(tmp_path)


def test_one_corner_only(tmp_path):
    with pytest.raises(MeasurementError):
        flow.timing(flow_reports.write(tmp_path, corners=("slow", "slow")))


@pytest.mark.parametrize(
    "old, new",
    [("Number of violations = 0.", "Number of violations = many."),
     ("Found 0 net violations.", "Found -1 net violations.")],
)
def test_garbled_count(tmp_path, old, new):
    flow_reports.write(tmp_path, drc=(2, 0), antenna=(1, 0))
    path = tmp_path / "logs" / flow_reports.FOLDER / "5_2_route.log"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(MeasurementError):
        flow.violations(tmp_path)


@pytest.mark.parametrize("tag", ["DRT-0199", "ANT-0002"])
def test_count_missing(tmp_path, tag):
    flow_reports.write(tmp_path)
    path = tmp_path / "logs" / flow_reports.FOLDER / "5_2_route.log"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if tag not in line))
    with pytest.raises(MeasurementError):
        flow.violations(tmp_path)


def test_post_prints_the_rows(tmp_path):
    flow_reports.write(tmp_path, setup=-0.05, drc=(1, 1))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_post.py"), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert "setup_slack_ns = -0.0500" in lines
    assert "hold_slack_ns = 0.1215" in lines
    assert "violations = 1" in lines


def test_post_fails_on_a_missing_report(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
