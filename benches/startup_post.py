import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import posts  # noqa: E402
from crlpf_measure.bench import ENABLE, GATE_BIAS  # noqa: E402
from crlpf_measure.rawfile import read_raw  # noqa: E402

# tone plan of startup.sp
WINDOW = 0.9e-6
TONES = np.array([1, 2, 3, 4, 6, 9]) / WINDOW
SETTLE = 0.3e-6
VOLTAGE_START = 2.15e-6
CURRENT_START = 3.35e-6
VOLTAGE_TONE = 2e-3
CURRENT_TONE = 100e-9
SAMPLE_STOP = 2.15e-6

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_raw(folder / "startup.raw")
log = folder / "run.log"
loop_gain_run = posts.printed(log, "loop_gain_run") > 0.5
current_window = (CURRENT_START + SETTLE, CURRENT_START + SETTLE + WINDOW)

print("note: figures from a transient of the whole filter, every analog block as transistors")
if loop_gain_run:
    # the last time point can fall a few fs short of the transient's end
    figures = posts.common_mode(data, vdd, ENABLE + 2e-6, (current_window[0], current_window[1] - 1e-11))
    figures.update(posts.loop_gain(
        data, vdd, TONES,
        (VOLTAGE_START + SETTLE, VOLTAGE_START + SETTLE + WINDOW),
        current_window, VOLTAGE_TONE, CURRENT_TONE))
    simulated = current_window[1]
else:
    offset = posts.common_mode_error(data, vdd, ENABLE + 2e-6)
    figures = {"cm_offset_mv": 1e3 * offset, "cm_error_mv": 1e3 * abs(offset)}
    simulated = SAMPLE_STOP
    print("note: mismatch sample, stopped after the 2 us reading; loop gain and settled common mode are read at the corners")
gate_error, hold_fall = posts.bias_error_at_hold_fall(data, vdd, GATE_BIAS)

for name, value in figures.items():
    print(f"{name} = {value:.5g}")
print(f"gate_error_mv = {1e3 * gate_error:.4g}")
print(f"hold_fall_ns = {1e9 * hold_fall:.5g}")
print(f"cpu_s_per_us = {posts.printed(log, 'cpu_s') / (1e6 * simulated):.4g}")
