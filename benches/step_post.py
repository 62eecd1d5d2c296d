import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import posts  # noqa: E402
from crlpf_measure.bench import ENABLE, GATE_BIAS, RECORD, STAGE_NODES  # noqa: E402
from crlpf_measure.rawfile import read_raw  # noqa: E402

STEPS = (2.0025e-6, 5.9525e-6)
STANDBY_EXIT = 4.0525e-6
SIMULATED_US = 7.46

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_raw(folder / "step.raw")
cold, warm = (posts.step_from_data(data, vdd, time, RECORD, STAGE_NODES) for time in STEPS)
if warm["input_step_mv"] > 0:
    raise SystemExit("the step after standby must fall")
gate_error, _ = posts.bias_error_at_hold_fall(data, vdd, GATE_BIAS, after=STANDBY_EXIT)
offset = posts.common_mode_error(data, vdd, STANDBY_EXIT + 2e-6)

print("note: figures from a transient of the whole filter, every analog block as transistors")
for k, (a, b) in enumerate(zip(cold["poles"], cold["weights"]), 1):
    print(f"stage{k}_a = {a:.6f}")
    print(f"stage{k}_b = {b:.6f}")
for name in ("front_gain", "input_step_mv", "fit_residual_pct", "gain_db", "bw_khz", "power_mw"):
    print(f"{name} = {cold[name]:.6g}")
print(f"gain_standby_db = {warm['gain_db']:.6g}")
print(f"bw_standby_khz = {warm['bw_khz']:.6g}")
print(f"gain_match_db = {abs(cold['gain_db'] - warm['gain_db']):.4g}")
print(f"standby_gate_error_mv = {1e3 * gate_error:.4g}")
print(f"standby_cm_error_mv = {1e3 * abs(offset):.4g}")
print(f"cpu_s_per_us = {posts.printed(folder / 'run.log', 'cpu_s') / SIMULATED_US:.4g}")
