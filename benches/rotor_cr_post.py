"""Figures of the rotor_cr deck: each Cr, the g node, each CH and the spreads."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import blocks, charge  # noqa: E402
from crlpf_measure.stages import MeasurementError  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR not set")
    table = blocks.read_table(os.path.join(folder, "rotor_cr.txt"), min_rows=2000)
    figures = charge.rotor_capacitances(table)

    for index, value in enumerate(figures["rotating"]):
        print(f"cr{index}_pf = {value * 1e12:.5f}")
    print(f"cr_spread_pct = {figures['cr_spread_pct']:.4f}")
    print(f"g_alone_pf = {figures['g_alone'] * 1e12:.5f}")
    for index, value in enumerate(figures["history"], start=1):
        print(f"ch{index}_pf = {value * 1e12:.4f}")
    print(f"ch_over_cr = {figures['ratio_mean']:.4f}")
    print(f"ratio_spread_pct = {figures['ratio_spread_pct']:.4f}")


try:
    main()
except MeasurementError as error:
    sys.exit(f"rotor_cr_post: {error}")
