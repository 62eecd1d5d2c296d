import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import posts  # noqa: E402
from crlpf_measure.rawfile import read_raw  # noqa: E402
from crlpf_measure.bench import ENABLE, GATE_BIAS, RECORD, STAGE_NODES  # noqa: E402

ENABLES = (ENABLE, 5.6025e-6)
STEPS = (2.0025e-6, 7.5025e-6)

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_raw(folder / "standby.raw")
cold, warm = (posts.step_from_data(data, vdd, time, RECORD, STAGE_NODES) for time in STEPS)
if warm["input_step_mv"] > 0:
    raise SystemExit("the step after standby must fall")
gate_error, _ = posts.bias_error_at_hold_fall(data, vdd, GATE_BIAS, after=ENABLES[1])
offset = posts.common_mode_error(data, vdd, ENABLES[1] + 2e-6)

print("note: figures from a transient of the whole filter, every analog block as transistors")
print(f"gain_cold_db = {cold['gain_db']:.5g}")
print(f"gain_standby_db = {warm['gain_db']:.5g}")
print(f"gain_match_db = {abs(cold['gain_db'] - warm['gain_db']):.4g}")
print(f"standby_gate_error_mv = {1e3 * gate_error:.4g}")
print(f"standby_cm_error_mv = {1e3 * abs(offset):.4g}")
