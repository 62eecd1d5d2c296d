import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import noise, posts  # noqa: E402
from crlpf_measure.stages import PHASE_SECONDS  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
log = folder / "run.log"
rotating = posts.printed(log, "cr_eff_pf") * 1e-12
history = [posts.printed(log, f"ch{k}_eff_pf") * 1e-12 for k in range(1, 5)]
integrating = (posts.printed(log, "cg_gm_pf") + posts.printed(log, "cg_rotor_pf")) * 1e-12
transconductance = posts.printed(log, "gm_pins_ms") * 1e-3
front_gain = transconductance * PHASE_SECONDS / rotating

frequencies, gm_cell = posts.read_spectrum(folder / "noise_in.txt")
switched = noise.switched_capacitor_density(frequencies, rotating, history, front_gain, kelvin,
                                            integrating=integrating)
total = np.sqrt(gm_cell ** 2 + switched ** 2)

print("note: estimate, .noise of the gm-cell with its bias and CMFB plus kT/C computed event by event")
print(f"front_gain = {front_gain:.5g}")
print(f"g_node_pf = {1e12 * integrating:.4g}")
print(f"gm_cell_nv = {1e9 * noise.band_average(frequencies, gm_cell):.4g}")
print(f"ktc_nv = {1e9 * noise.band_average(frequencies, switched):.4g}")
print(f"noise_nv = {1e9 * noise.band_average(frequencies, total):.4g}")
