"""Gap, overlap, order, edge skews and power of the phase drivers from the phases deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import blocks, posts  # noqa: E402
from crlpf_measure.stages import MeasurementError  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR not set")
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise MeasurementError(f"{log} is missing")
    vth_n = posts.printed(log, "vth_n_v")
    vth_p = posts.printed(log, "vth_p_v")
    table = blocks.read_table(os.path.join(folder, "phases.txt"), min_rows=1000)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasurementError("SIGNOFF_VDD not set")

    figures = blocks.phase_figures(table, vdd, vth_n, vth_p)
    if not figures["fired_in_order"]:
        print(f"q order  {figures['q_sequence']}", file=sys.stderr)
        print(f"ph order {figures['ph_sequence']}", file=sys.stderr)

    print(f"level_n_v = {figures['level_n_v']:.4f}")
    print(f"level_p_v = {figures['level_p_v']:.4f}")
    print(f"gap_min_ps = {figures['gap_min_ps']:.1f}")
    print(f"gap_max_ps = {figures['gap_max_ps']:.1f}")
    print(f"overlap_max_ps = {figures['overlap_max_ps']:.1f}")
    print(f"gap_jump_max_ps = {figures['gap_jump_max_ps']:.1f}")
    print(f"transitions = {figures['transitions']}")
    print(f"fired_in_order = {figures['fired_in_order']}")
    print(f"driver_power_mw = {figures['driver_power_mw']:.4f}")
    for name in ("pair_skew_off_ps", "pair_skew_on_ps", "pair_skew_mid_off_ps", "pair_skew_mid_on_ps"):
        if name in figures:
            print(f"{name} = {figures[name]:.1f}")


try:
    main()
except MeasurementError as error:
    sys.exit(f"phases_post: {error}")
