"""Slack and violations of the sequencer's OpenROAD run, read from the flow's own reports."""

import json
import math
import re
from pathlib import Path

from .stages import MeasurementError

PLATFORM = "sky130hd"
DESIGN = "crlpf_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")

COUNTS = {
    "DRT-0199": re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$"),
    "ANT-0002": re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.$"),
}
CORNER_LINE = re.compile(r"^Corner: (\S+)$", re.MULTILINE)


def _folders(work):
    work = Path(work)
    part = Path(PLATFORM) / DESIGN / VARIANT
    return work / "logs" / part, work / "reports" / part


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error


def _slack(report, key, path):
    if key not in report:
        raise MeasurementError(f"{path} has no {key}")
    value = report[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def _last_count(text, tag, path):
    counts = []
    for line in text.splitlines():
        if tag in line:
            found = COUNTS[tag].search(line.strip())
            if found is None:
                raise MeasurementError(f"{path}: unreadable {tag} line: {line.strip()}")
            counts.append(int(found.group(1)))
    if not counts:
        raise MeasurementError(f"{path} has no {tag} line")
    return counts[-1]


def timing(work):
    """Worst setup and hold slack in ns over both corners, from the finish report."""
    logs, reports = _folders(work)
    json_path = logs / "6_report.json"
    try:
        report = json.loads(_read(json_path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{json_path} is not JSON: {error}") from error
    if not isinstance(report, dict):
        raise MeasurementError(f"{json_path} holds no metrics")

    # a flow that lost its corners times tt alone and still writes the keys
    paths_path = reports / "6_finish.rpt"
    corners = set(CORNER_LINE.findall(_read(paths_path)))
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise MeasurementError(f"{paths_path} has no path at corner {', '.join(missing)}")

    return {
        "setup_slack_ns": _slack(report, "finish__timing__setup__ws", json_path),
        "hold_slack_ns": _slack(report, "finish__timing__hold__ws", json_path),
    }


def violations(work):
    """Routing DRC violations after the last detailed-routing iteration, and nets that break the antenna rule."""
    logs, _ = _folders(work)
    log_path = logs / "5_2_route.log"
    text = _read(log_path)
    drc = _last_count(text, "DRT-0199", log_path)
    antenna = _last_count(text, "ANT-0002", log_path)
    return {"drc_violations": drc, "antenna_nets": antenna, "violations": drc + antenna}


def figures(work):
    return {**timing(work), **violations(work)}
