"""Small reports in the layout of the flow's own, with known figures."""

import json
from pathlib import Path

FOLDER = Path("sky130hd") / "crlpf_logic" / "base"

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found {antenna_first} net violations.
[INFO ANT-0001] Found {antenna_first} pin violations.
[INFO ANT-0002] Found {antenna_last} net violations.
[INFO ANT-0001] Found {antenna_last} pin violations.
"""

PATH = """\
Startpoint: count[0]$_DFFE_PN0P_
Endpoint: count[5]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {kind}
Corner: {corner}

                                  {slack:.2f}   slack
"""


def write(work, setup=0.5727, hold=0.1215, drc=(2, 0), antenna=(1, 0), corners=("slow", "fast")):
    """Write 6_report.json, 6_finish.rpt and 5_2_route.log under work; return work."""
    logs = Path(work) / "logs" / FOLDER
    reports = Path(work) / "reports" / FOLDER
    logs.mkdir(parents=True, exist_ok=True)
    reports.mkdir(parents=True, exist_ok=True)

    metrics = {
        "finish__timing__setup__tns": min(setup, 0),
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold,
        "finish__design__rows": 16,
    }
    (logs / "6_report.json").write_text(json.dumps(metrics, indent=2))

    paths = [PATH.format(kind="max", corner=corners[0], slack=setup)]
    paths += [PATH.format(kind="min", corner=corner, slack=hold) for corner in corners[1:]]
    (reports / "6_finish.rpt").write_text("finish report_checks\n" + "\n".join(paths))

    (logs / "5_2_route.log").write_text(
        ROUTE_LOG.format(first=drc[0], last=drc[1], antenna_first=antenna[0], antenna_last=antenna[1])
    )
    return Path(work)
