"""Records of the block benches with known answers, written as wrdata tables.

Every waveform is piecewise linear and the time grid holds all of its
corners, so level crossings and samples interpolate exactly.
"""

import numpy as np

VDD = 1.8
VTH_N = 0.6
VTH_P = -0.8
LEVEL_N = VDD / 2 + VTH_N - 0.1
LEVEL_P = VDD / 2 - abs(VTH_P) + 0.1
PHASE = 5e-9
EDGE = 100e-12


def write_table(path, vectors):
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .12e", delimiter=" ")


def grid(corners, stop, step):
    corners = np.asarray(corners, dtype=float)
    corners = corners[(corners >= 0) & (corners <= stop)]
    # round to 0.1 fs so that near-equal corners merge and the written times rise
    return np.unique(np.round(np.concatenate([np.arange(0, stop, step), [stop], corners]), 16))


# gm-cell

def tone_table(amplitudes, phases=None, frequency=100e3, stop=33e-6, step=2e-9, offset=1e-3,
               drift=50.0, early=0.2):
    """Differential tone with the given harmonic amplitudes, on a common mode of 0.9 V.

    Before 13 us the fundamental is larger by early, so a fit outside the
    window reads the wrong amplitude.
    """
    phases = phases or [0.3 * k for k in range(len(amplitudes))]
    time = np.arange(0, stop + step / 2, step)
    signal = offset + drift * (time - 23e-6)
    for k, (amplitude, phase) in enumerate(zip(amplitudes, phases), 1):
        signal = signal + amplitude * np.sin(2 * np.pi * k * frequency * time + phase)
    signal = signal + np.where(time < 13e-6, early * amplitudes[0], 0.0) * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "v(gp)": 0.9 + signal / 2, "v(gn)": 0.9 - signal / 2}


def noise_table(devices, refer=0.5, total=None, start=1e3, stop=1e6, per_decade=20):
    """Noise plot as wrdata all writes it: the scale twice, totals and device entries.

    devices maps a vector name to a function of frequency giving its output
    density in V/rtHz.
    """
    decades = np.log10(stop / start)
    frequency = start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)
    columns = {name: density(frequency) for name, density in devices.items()}
    output = total(frequency) if total else np.sqrt(sum(values ** 2 for values in columns.values()))
    table = {"frequency": frequency, "inoise_spectrum": refer * output, "onoise_spectrum": output}
    table.update(columns)
    return table


def write_noise_table(path, table):
    names = ["frequency"] + list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e", delimiter=" ")


# phase drivers

def _rise(crossing, level, low=0.0, high=VDD):
    share = (level - low) / (high - low)
    return [(crossing - EDGE * share, low), (crossing + EDGE * (1 - share), high)]


def _fall(crossing, level, low=0.0, high=VDD):
    share = (high - level) / (high - low)
    return [(crossing - EDGE * share, high), (crossing + EDGE * (1 - share), low)]


def _waveform(spans, level, active_high, time):
    """Gate waveform that crosses level exactly at the begin and end of each span."""
    idle = 0.0 if active_high else VDD
    points = [(-1.0, idle)]
    for begin, end in sorted(spans):
        if active_high:
            points += _rise(begin, level) + _fall(end, level)
        else:
            points += _fall(begin, level) + _rise(end, level)
    points.append((1.0, idle))
    corners, values = zip(*points)
    return np.interp(time, corners, values)


def ring(order, gaps=None, holds=None, p_extra=None, q_order=None, start=0.0):
    """Conduction spans of a firing order, one phase long each.

    gaps[i] is the n-side gap after span i (250 ps unless given, negative
    for an overlap), holds[i] inserts that much idle time after span i,
    p_extra[i] = (early, late) widens the p-side span of span i. Returns the
    n spans, p spans and q spans as (begin, end, phase).
    """
    gaps = gaps or {}
    holds = holds or {}
    p_extra = p_extra or {}
    q_order = q_order or order
    boundaries = [start]
    for i in range(len(order)):
        boundaries.append(boundaries[-1] + PHASE + holds.get(i, 0.0))
    n_spans, p_spans, q_spans = [], [], []
    for i, phase in enumerate(order):
        before = gaps.get(i - 1, 250e-12) if i else 0.0
        after = gaps.get(i, 250e-12)
        end_boundary = boundaries[i] + PHASE
        begin, end = boundaries[i] + before / 2, end_boundary - after / 2
        if i == 0:
            begin = start - 1e-9
        early, late = p_extra.get(i, (0.0, 0.0))
        n_spans.append((begin, end, phase))
        p_spans.append((begin - early, end + late, phase))
        q_spans.append((boundaries[i], end_boundary, q_order[i]))
    return n_spans, p_spans, q_spans


def phase_table(n_spans, p_spans, q_spans, stop=120e-9, supply=0.5e-3, spike_charge=0.0,
                spike_time=40e-9, phases=6):
    """Phases bench record: ph, ph_b and q of six phases, hold and i(vddp)."""
    corners = []
    for spans in (n_spans, p_spans, q_spans):
        for begin, end, _ in spans:
            corners += [begin, end]
    spike = [(spike_time - 100e-12, 0.0), (spike_time, 2 * spike_charge / 200e-12), (spike_time + 100e-12, 0.0)]
    edge_corners = []
    for crossing in corners:
        for level in (LEVEL_N, LEVEL_P, VDD / 2):
            for shape in (_rise, _fall):
                edge_corners += [t for t, _ in shape(crossing, level)]
    # the power window is 27 to 57 ns
    time = grid(edge_corners + [t for t, _ in spike] + [27e-9, 57e-9], stop, 50e-12)

    table = {"time": time}
    for k in range(phases):
        table[f"v(ph{k})"] = _waveform([(b, e) for b, e, p in n_spans if p == k], LEVEL_N, True, time)
    for k in range(phases):
        table[f"v(ph{k}_b)"] = _waveform([(b, e) for b, e, p in p_spans if p == k], LEVEL_P, False, time)
    for k in range(phases):
        table[f"v(q{k})"] = _waveform([(b, e) for b, e, p in q_spans if p == k], VDD / 2, True, time)
    spike_times, spike_values = zip(*spike)
    table["i(vddp)"] = -(supply + np.interp(time, spike_times, spike_values))
    table["v(hold)"] = np.zeros_like(time)
    table["v(hold_b)"] = np.full_like(time, VDD)
    return table


def write_run_log(path, vth_n=VTH_N, vth_p=VTH_P):
    with open(path, "w") as handle:
        handle.write("Circuit: crlpf phase drivers into two rotor loads\n\n")
        handle.write(f"vth_n_v = {vth_n:g}\nvth_p_v = {vth_p:g}\n")


# rotating core

ROTATING = 1.7e-12
HISTORY = 27.2 * ROTATING
CURRENT = 10e-6
FIRST_EDGE = 2e-9
STEP_TIME = 150e-9
LEAD = 0.15e-9
RESET = 10e-12


def rotor_table(rotating=ROTATING, history=(HISTORY,) * 4, current=CURRENT, stop=1400e-9, delay=None):
    """Rotor bench record of an ideal core driven by a current step.

    Each phase the g node ramps from zero and reaches 2 I T / Cr exactly at
    the sampling instant, LEAD before the clock edge, then holds. Each
    history node settles half a nanosecond after the edge to
    a h[n-1] + (1 - a) x[n-1], with a = CH / (CH + Cr).

    With a delay, every phase follows its clock edge by that much, as when
    the switches open only after the drivers' delay, and the ramp reaches
    2 I T / Cr RESET before the next phase starts.
    """
    edges = np.arange(FIRST_EDGE, stop + PHASE, PHASE)
    final = 2 * current * PHASE / rotating
    offset, ramp = (0.0, PHASE - LEAD) if delay is None else (delay, PHASE - RESET)

    # g: ramp, hold, reset when the next phase starts
    g_points = [(0.0, 0.0)]
    levels = []
    for begin in edges[:-1] + offset:
        level = 0.0
        g_points.append((begin, 0.0))
        if begin + ramp > STEP_TIME:
            on_from = max(begin, STEP_TIME)
            level = final * (begin + ramp - on_from) / ramp
            if on_from > begin:
                g_points.append((on_from, 0.0))
        g_points.append((begin + ramp, level))
        if ramp < PHASE - RESET:
            g_points.append((begin + PHASE - RESET, level))
        levels.append(level)

    ratios = [h / (h + rotating) for h in history]
    records = [np.array(levels)]
    for a in ratios:
        upstream = records[-1]
        output = np.zeros_like(upstream)
        for n in range(1, len(upstream)):
            output[n] = a * output[n - 1] + (1 - a) * upstream[n - 1]
        records.append(output)

    corners = [t for t, _ in g_points]
    h_points = []
    for record in records[1:]:
        points = [(0.0, 0.0)]
        for n in range(1, len(record)):
            points += [(edges[n] + offset, record[n - 1]), (edges[n] + offset + 0.5e-9, record[n])]
        h_points.append(points)
        corners += [t for t, _ in points]
    time = grid(corners, stop, 0.1e-9)

    table = {"time": time}
    for name, points in zip(("g", "h1", "h2", "h3", "h4"), [g_points] + h_points):
        times, values = zip(*points)
        differential = np.interp(time, times, values)
        table[f"v({name}p)"] = 0.9 + differential / 2
        table[f"v({name}n)"] = 0.9 - differential / 2
    table["v(vcm)"] = np.full_like(time, 0.9)
    return table, records


def run_post(script, folder, monkeypatch, capsys, vdd=VDD):
    """Run a bench post in this process; returns its exit message, stdout and stderr."""
    import runpy
    from pathlib import Path

    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", repr(vdd))
    message = None
    try:
        runpy.run_path(str(Path(__file__).resolve().parents[2] / "benches" / script), run_name="__main__")
    except SystemExit as stop:
        message = stop.code if stop.code else None
        if message is not None and not isinstance(message, str):
            message = f"exit status {message}"
    output, errors = capsys.readouterr()
    return message, output, errors


def figures(output):
    """name = value lines of a post's output, values as text."""
    pairs = [line.split(" = ") for line in output.splitlines()]
    return {name: value for name, value in pairs}
