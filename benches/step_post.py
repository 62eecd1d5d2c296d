import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import posts  # noqa: E402
from crlpf_measure.bench import RECORD, STAGE_NODES  # noqa: E402

STEP_TIME = 2.0025e-6
SIMULATED_US = 3.51
folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
figures = posts.step(folder / "step.raw", vdd, STEP_TIME, RECORD, STAGE_NODES)

print("note: figures from a transient of the whole filter, every analog block as transistors")
for k, (a, b) in enumerate(zip(figures["poles"], figures["weights"]), 1):
    print(f"stage{k}_a = {a:.6f}")
    print(f"stage{k}_b = {b:.6f}")
for name in ("front_gain", "input_step_mv", "fit_residual_pct", "gain_db", "bw_khz", "power_mw"):
    print(f"{name} = {figures[name]:.6g}")
print(f"cpu_s_per_us = {posts.printed(folder / 'run.log', 'cpu_s') / SIMULATED_US:.4g}")
