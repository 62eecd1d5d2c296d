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
SIMULATED_US = 4.55

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_raw(folder / "startup.raw")
current_window = (CURRENT_START + SETTLE, CURRENT_START + SETTLE + WINDOW)

# the last time point can fall a few fs short of the transient's end
figures = posts.common_mode(data, vdd, ENABLE + 2e-6, (current_window[0], current_window[1] - 1e-11))
figures.update(posts.loop_gain(
    data, vdd, TONES,
    (VOLTAGE_START + SETTLE, VOLTAGE_START + SETTLE + WINDOW),
    current_window, VOLTAGE_TONE, CURRENT_TONE))
gate_error, hold_fall = posts.bias_error_at_hold_fall(data, vdd, GATE_BIAS)

print("note: figures from a transient of the whole filter, every analog block as transistors")
for name, value in figures.items():
    print(f"{name} = {value:.5g}")
print(f"gate_error_mv = {1e3 * gate_error:.4g}")
print(f"hold_fall_ns = {1e9 * hold_fall:.5g}")
print(f"cpu_s_per_us = {posts.printed(folder / 'run.log', 'cpu_s') / SIMULATED_US:.4g}")
