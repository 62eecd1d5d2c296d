"""Effective Cr and CH and the stage ratios from the rotor deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import blocks  # noqa: E402
from crlpf_measure.stages import MeasurementError  # noqa: E402

FIRST_EDGE = 2e-9
STEP_TIME = 150e-9
CURRENT = 10e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR not set")
    table = blocks.read_table(os.path.join(folder, "rotor.txt"), min_rows=1000)
    figures = blocks.rotor_figures(table, FIRST_EDGE, STEP_TIME, CURRENT)

    for index, (a, b, rms) in enumerate(figures["stages"], start=1):
        print(f"a{index} = {a:.5f}")
        print(f"b{index} = {b:.5f}")
        print(f"fit_rms{index}_uv = {rms * 1e6:.2f}")
    print(f"cr_eff_pf = {figures['cr_eff_pf']:.4f}")
    print(f"cr_with_g_pf = {figures['cr_with_g_pf']:.4f}")
    print(f"a_mean = {figures['a_mean']:.5f}")
    print(f"ch_eff_pf = {figures['ch_eff_pf']:.3f}")
    print(f"ch_over_cr = {figures['ch_over_cr']:.3f}")
    print(f"pole_mhz = {figures['pole_mhz']:.4f}")
    print(f"gain_db_at_1ms = {figures['gain_db_at_1ms']:.3f}")


try:
    main()
except MeasurementError as error:
    sys.exit(f"rotor_post: {error}")
