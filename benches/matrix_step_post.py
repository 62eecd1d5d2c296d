import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import blocks  # noqa: E402
from crlpf_measure.stages import MeasurementError  # noqa: E402

FIRST_EDGE = 2e-9
STEP_TIME = 500e-9
STEPS = {"small": 0.02, "large": 0.15}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    for name, step in STEPS.items():
        table = blocks.read_table(folder / f"matrix_{name}.txt", min_rows=1000)
        figures[name] = blocks.matrix_step_figures(table, FIRST_EDGE, STEP_TIME, step)
        for key in ("gain_db", "bw_khz", "fit_residual_pct"):
            print(f"{key.replace('_', f'_{name}_', 1)} = {figures[name][key]:.6g}")
    print(f"gain_delta_db = {abs(figures['large']['gain_db'] - figures['small']['gain_db']):.4g}")
    delta = 100 * abs(figures["large"]["bw_khz"] / figures["small"]["bw_khz"] - 1)
    print(f"bw_delta_pct = {delta:.4g}")


try:
    main()
except MeasurementError as error:
    sys.exit(f"matrix_step_post: {error}")
