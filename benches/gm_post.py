import math
import os
import sys

import numpy as np


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows:
        sys.exit(f"{path}: empty")
    data = np.array(rows, dtype=float)
    if data.shape[1] != len(names):
        sys.exit(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return names, data


def harmonic_fit(time, signal, frequency, harmonics=5):
    # offset, slope and the first harmonics, jointly over whole periods
    columns = [np.ones_like(time), time - time.mean()]
    for k in range(1, harmonics + 1):
        phase = 2 * math.pi * k * frequency * time
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    amplitudes = [math.hypot(coefficients[2 * k], coefficients[2 * k + 1]) for k in range(1, harmonics + 1)]
    residual = signal - basis @ coefficients
    return amplitudes, float(np.sqrt(np.mean(residual ** 2)))


run = os.environ["SIGNOFF_DIR"]

# hd3 of the 100 kHz tone, two periods from 13 us
names, data = read_table(os.path.join(run, "gm_tone.txt"))
time = data[:, 0]
window = (time >= 13e-6) & (time <= 33e-6)
if window.sum() < 1000 or time[-1] < 33e-6 - 1e-9:
    sys.exit("gm_tone.txt: transient does not cover 13 to 33 us")
differential = data[window, 1] - data[window, 2]
amplitudes, residual = harmonic_fit(time[window], differential, 100e3)
print(f"tone_out_mv = {amplitudes[0] * 1e3:.4f}")
print(f"hd2_dbc = {20 * math.log10(amplitudes[1] / amplitudes[0]):.2f}")
print(f"hd3_dbc = {20 * math.log10(amplitudes[2] / amplitudes[0]):.2f}")
print(f"tone_fit_residual_uv = {residual * 1e6:.3f}")

# noise by device group, input referred through inoise/onoise
names, data = read_table(os.path.join(run, "gm_noise.txt"))
column = {name: i for i, name in enumerate(names)}
for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
    if needed not in column:
        sys.exit(f"gm_noise.txt: no {needed}")
frequency = data[:, column["frequency"]]
refer = data[:, column["inoise_spectrum"]] / data[:, column["onoise_spectrum"]]

groups = {
    "nmos_flicker": lambda n: ".xgm.xmn" in n and n.endswith(".1overf"),
    "nmos_thermal": lambda n: ".xgm.xmn" in n and n.endswith(".id"),
    "pmos_flicker": lambda n: ".xgm.xmp" in n and n.endswith(".1overf"),
    "pmos_thermal": lambda n: ".xgm.xmp" in n and n.endswith(".id"),
    "cmtrim": lambda n: ".xgm.xmc" in n and (n.endswith(".1overf") or n.endswith(".id")),
    "rb": lambda n: ".xgm.xrb" in n and n.endswith("_thermal"),
}
density = {}
for group, match in groups.items():
    members = [i for name, i in column.items() if match(name)]
    if not members:
        sys.exit(f"gm_noise.txt: no vectors for {group}")
    density[group] = np.sqrt((data[:, members] ** 2).sum(axis=1)) * refer
density["total"] = data[:, column["inoise_spectrum"]]

band = (frequency >= 10e3 * 0.999) & (frequency <= 501.2e3)
for group, values in density.items():
    for target in (10e3, 100e3, 501.2e3):
        k = int(np.argmin(abs(frequency - target)))
        if abs(frequency[k] / target - 1) > 0.01:
            sys.exit(f"gm_noise.txt: no point at {target} Hz")
        print(f"{group}_nv_{int(round(target / 1e3))}k = {values[k] * 1e9:.3f}")
    average = np.sqrt(np.trapezoid(values[band] ** 2, frequency[band]) / (frequency[band][-1] - frequency[band][0]))
    print(f"{group}_nv_band = {average * 1e9:.3f}")
