"""Figures of the sequencer's OpenROAD run: worst slack at the slow and fast corners, and violations."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import flow  # noqa: E402
from crlpf_measure.stages import MeasurementError  # noqa: E402


def main():
    if len(sys.argv) != 2:
        raise MeasurementError("usage: flow_post.py WORK_HOME")
    figures = flow.figures(sys.argv[1])
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"antenna_nets = {figures['antenna_nets']}")
    print(f"violations = {figures['violations']}")


try:
    main()
except MeasurementError as error:
    sys.exit(f"flow_post: {error}")
