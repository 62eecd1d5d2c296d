import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import posts  # noqa: E402
from crlpf_measure.bench import ENABLE, GATE_BIAS  # noqa: E402
from crlpf_measure.rawfile import read_raw  # noqa: E402

CM_STEP = 2.3025e-6
RECORD = 600e-9

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_raw(folder / "startup.raw")
figures = posts.common_mode(data, vdd, ENABLE + 2e-6, CM_STEP, RECORD,
                            ("v(xdut.gp)", "v(xdut.gn)"))
gate_error, hold_fall = posts.bias_error_at_hold_fall(data, vdd, GATE_BIAS)

print("note: figures from a transient of the whole filter, every analog block as transistors")
for name in ("cm_offset_mv", "cm_error_mv", "cm_natural_mhz", "cm_damping", "pm_deg"):
    print(f"{name} = {figures[name]:.5g}")
print(f"gate_error_mv = {1e3 * gate_error:.4g}")
print(f"hold_fall_ns = {1e9 * hold_fall:.5g}")
