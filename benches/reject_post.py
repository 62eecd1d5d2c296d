import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import posts  # noqa: E402

STEP_TIME = 1.1025e-6
STEP = 0.05
TONE = 0.1
FREQUENCY = 6e6

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
figures = posts.rejection(folder / "tone.raw", folder / "null.raw", vdd, STEP_TIME, STEP,
                          STEP_TIME, TONE, FREQUENCY, periods=3)

print("note: figures from transients of the whole filter, every analog block as transistors")
for name in ("rejection_db", "null_db", "tone_output_uv", "step_level_mv"):
    print(f"{name} = {figures[name]:.5g}")
