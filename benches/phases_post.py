"""Gap, overlap, order and power of the phase drivers from the phases deck."""

import os
import re
import sys

import numpy as np

# a switch counts as conducting from 0.1 V below its threshold
SUBTHRESHOLD_V = 0.1
PERIOD = 5e-9


def fail(message):
    print(f"phases_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_thresholds(log_path):
    text = open(log_path).read()
    values = {}
    for name in ("vth_n_v", "vth_p_v"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            fail(f"{name} missing from {log_path}")
        values[name] = float(match.group(1))
    return values["vth_n_v"], abs(values["vth_p_v"])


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


def crossings(t, v, level):
    """Rising and falling crossing times, linearly interpolated."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for i in index:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        (rises if above[i + 1] else falls).append(tc)
    return above[0], rises, falls


def intervals(t, v, level, active_high):
    start_high, rises, falls = crossings(t, v, level)
    if not active_high:
        start_high = not start_high
        rises, falls = falls, rises
    edges = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    result, begin = [], (t[0] if start_high else None)
    for time, is_rise in edges:
        if is_rise:
            begin = time
        elif begin is not None:
            result.append((begin, time))
            begin = None
    if begin is not None:
        result.append((begin, t[-1]))
    return result


def union(first, second):
    spans = sorted(first + second)
    merged = []
    for begin, end in spans:
        if merged and begin <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((begin, end))
    return merged


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR not set")
    vtn, vtp = read_thresholds(os.path.join(folder, "run.log"))
    table = read_table(os.path.join(folder, "phases.txt"))
    t = table["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        fail("SIGNOFF_VDD not set")
    vcm = vdd / 2
    level_n = vcm + vtn - SUBTHRESHOLD_V
    level_p = vcm - vtp + SUBTHRESHOLD_V

    # conduction spans of each phase
    spans = []
    for k in range(6):
        on_n = intervals(t, table[f"v(ph{k})"], level_n, True)
        on_p = intervals(t, table[f"v(ph{k}_b)"], level_p, False) if level_p > 0 else []
        spans += [(begin, end, k) for begin, end in union(on_n, on_p)]
    spans.sort()
    if len(spans) < 12:
        fail(f"only {len(spans)} conduction spans found")

    # overlap of any two phases
    overlap = 0.0
    for i, (begin, end, k) in enumerate(spans):
        for other_begin, other_end, other in spans[i + 1:]:
            if other_begin >= end:
                break
            if other != k:
                overlap = max(overlap, min(end, other_end) - other_begin)

    # gaps between consecutive phases while the ring runs, apart from reload and preset jumps
    gaps, jumps = [], []
    for first, second in zip(spans, spans[1:]):
        gap = second[0] - first[1]
        if gap >= PERIOD / 2:
            continue
        (gaps if second[2] == (first[2] + 1) % 6 else jumps).append(gap)
    if not gaps or not jumps:
        fail(f"{len(gaps)} rotation and {len(jumps)} jump transitions found")

    # order against the q pattern
    q_order = []
    for k in range(6):
        for begin, end in intervals(t, table[f"v(q{k})"], vcm, True):
            if end - begin > 1e-9:
                q_order.append((begin, k))
    q_sequence = [k for _, k in sorted(q_order)]
    ph_sequence = [k for _, _, k in spans]
    in_order = int(q_sequence == ph_sequence)
    if not in_order:
        print(f"q order  {q_sequence}", file=sys.stderr)
        print(f"ph order {ph_sequence}", file=sys.stderr)

    # driver power over one rotation after hold falls
    window = (t >= 27e-9) & (t <= 57e-9)
    current = -table["i(vddp)"][window]
    power = vdd * np.trapezoid(current, t[window]) / (t[window][-1] - t[window][0])

    print(f"level_n_v = {level_n:.4f}")
    print(f"level_p_v = {level_p:.4f}")
    print(f"gap_min_ps = {min(gaps) * 1e12:.1f}")
    print(f"gap_max_ps = {max(gaps) * 1e12:.1f}")
    print(f"overlap_max_ps = {overlap * 1e12:.1f}")
    print(f"gap_jump_max_ps = {max(jumps) * 1e12:.1f}")
    print(f"transitions = {len(gaps) + len(jumps)}")
    print(f"fired_in_order = {in_order}")
    print(f"driver_power_mw = {power * 1e3:.4f}")


main()
