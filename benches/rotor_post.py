"""Effective Cr and CH and the stage ratios from the rotor deck."""

import os
import sys

import numpy as np

PERIOD = 5e-9
FIRST_EDGE = 2e-9
STEP_TIME = 150e-9
CURRENT = 10e-6
# sample each stage 0.15 ns before the clock edge, after sharing has settled
SAMPLE_LEAD = 0.15e-9


def fail(message):
    print(f"rotor_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle)
        except ValueError as error:
            fail(f"{path} is truncated or malformed ({error})")
    if data.ndim != 2 or data.shape[1] != len(header) or data.shape[0] < 1000:
        fail(f"{path} is truncated or malformed")
    return {name: data[:, i] for i, name in enumerate(header)}


def fit_stage(output, source):
    """Least squares of v[n] = a v[n-1] + b u[n-1]."""
    matrix = np.column_stack([output[:-1], source[:-1]])
    (a, b), *_ = np.linalg.lstsq(matrix, output[1:], rcond=None)
    residual = output[1:] - matrix @ np.array([a, b])
    return a, b, np.sqrt(np.mean(residual ** 2))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR not set")
    table = read_table(os.path.join(folder, "rotor.txt"))
    t = table["time"]
    if t[-1] < STEP_TIME + 1.2e-6:
        fail(f"record ends at {t[-1] * 1e9:.0f} ns, short of the step plus 1.2 us")

    # differential samples at every phase end
    edges = np.arange(FIRST_EDGE + PERIOD, t[-1], PERIOD)
    times = edges - SAMPLE_LEAD
    samples = {}
    for name in ("g", "h1", "h2", "h3", "h4"):
        plus = np.interp(times, t, table[f"v({name}p)"])
        minus = np.interp(times, t, table[f"v({name}n)"])
        samples[name] = plus - minus
    after = times > STEP_TIME

    # stage ratios from the step
    ratios = []
    source = samples["g"][after]
    for index, name in enumerate(("h1", "h2", "h3", "h4"), start=1):
        output = samples[name][after]
        a, b, rms = fit_stage(output, source)
        ratios.append(a)
        print(f"a{index} = {a:.5f}")
        print(f"b{index} = {b:.5f}")
        print(f"fit_rms{index}_uv = {rms * 1e6:.2f}")
        source = output

    # Cr from the settled integration voltage: charge I*T per phase over the Cr voltage
    settled = samples["g"][times > STEP_TIME + 100e-9]
    if settled.size < 20:
        fail("too few settled g samples")
    swing = np.mean(settled)
    if swing <= 0:
        fail(f"g swing {swing} has the wrong sign")
    cr = 2 * CURRENT * PERIOD / swing

    # Cr plus the g node from the integration slope, mid-phase
    slopes = []
    for edge in edges[(edges > STEP_TIME + 100e-9)][:40]:
        window = (t > edge + 1.5e-9) & (t < edge + 4.0e-9)
        if np.count_nonzero(window) < 5:
            continue
        slope = np.polyfit(t[window], table["v(gp)"][window] - table["v(gn)"][window], 1)[0]
        slopes.append(slope)
    if not slopes:
        fail("no integration slopes found")
    cr_with_g = 2 * CURRENT / np.median(slopes)

    mean_ratio = float(np.mean(ratios))
    ch = cr * mean_ratio / (1 - mean_ratio)
    pole = -np.log(mean_ratio) / (2 * np.pi * PERIOD)
    print(f"cr_eff_pf = {cr * 1e12:.4f}")
    print(f"cr_with_g_pf = {cr_with_g * 1e12:.4f}")
    print(f"a_mean = {mean_ratio:.5f}")
    print(f"ch_eff_pf = {ch * 1e12:.3f}")
    print(f"ch_over_cr = {mean_ratio / (1 - mean_ratio):.3f}")
    print(f"pole_mhz = {pole / 1e6:.4f}")
    print(f"gain_db_at_1ms = {20 * np.log10(1e-3 * PERIOD / cr):.3f}")


main()
