"""Figures of the block benches: gm-cell, phase drivers and rotating core.

The decks write their records with wrdata, wr_singlescale and wr_vecnames:
one header line of vector names, then one row of numbers per point.
"""

import math

import numpy as np

from .stages import MeasurementError, fit_stage, step_figures, window_mean

PHASE_SECONDS = 5e-9
ROTATION = 6


def read_table(path, min_rows=1):
    """Read a wrdata table as {name: column}, refusing anything short or garbled.

    A name may repeat (wrdata all writes the scale twice) only when its
    columns are equal.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines or not lines[0].split():
        raise MeasurementError(f"{path}: empty, no header line")
    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: the first line holds numbers, not vector names")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns for {len(names)} names (truncated or garbled)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()[:80]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: holds a non-finite value")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} rows, at least {min_rows} expected (truncated)")

    data = np.array(rows)
    scale = data[:, 0]
    if len(scale) > 1 and not np.all(np.diff(scale) > 0):
        raise MeasurementError(f"{path}: the {names[0]} column does not rise")
    table = {}
    for index, name in enumerate(names):
        if name in table and not np.array_equal(table[name], data[:, index]):
            raise MeasurementError(f"{path}: two different columns are named {name}")
        table[name] = data[:, index]
    return table


def column(table, name):
    if name not in table:
        raise MeasurementError(f"no vector {name} in the table (has {len(table)} others)")
    return table[name]


# gm-cell

def harmonic_fit(time, signal, frequency, harmonics=5):
    """Amplitudes of the first harmonics and the rms residual of a joint fit.

    Offset, slope and every harmonic are fitted together, so the window
    should hold whole periods.
    """
    columns = [np.ones_like(time), time - time.mean()]
    for k in range(1, harmonics + 1):
        phase = 2 * math.pi * k * frequency * time
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    amplitudes = [math.hypot(coefficients[2 * k], coefficients[2 * k + 1]) for k in range(1, harmonics + 1)]
    residual = signal - basis @ coefficients
    return amplitudes, float(np.sqrt(np.mean(residual ** 2)))


def tone_figures(table, frequency=100e3, start=13e-6, stop=33e-6):
    """Fundamental, HD2, HD3 and fit residual of the differential gm-cell output."""
    time = column(table, "time")
    differential = column(table, "v(gp)") - column(table, "v(gn)")
    window = (time >= start) & (time <= stop)
    if window.sum() < 1000 or time[0] > start or time[-1] < stop - 1e-9:
        raise MeasurementError(
            f"the transient does not cover {start * 1e6:.0f} to {stop * 1e6:.0f} us")
    amplitudes, residual = harmonic_fit(time[window], differential[window], frequency)
    if amplitudes[0] <= 0:
        raise MeasurementError("the tone is not in the output")
    return {
        "tone_out_mv": amplitudes[0] * 1e3,
        "hd2_dbc": 20 * math.log10(amplitudes[1] / amplitudes[0]),
        "hd3_dbc": 20 * math.log10(amplitudes[2] / amplitudes[0]),
        "tone_fit_residual_uv": residual * 1e6,
    }


NOISE_GROUPS = {
    "nmos_flicker": lambda n: ".xgm.xmn" in n and n.endswith(".1overf"),
    "nmos_thermal": lambda n: ".xgm.xmn" in n and n.endswith(".id"),
    "pmos_flicker": lambda n: ".xgm.xmp" in n and n.endswith(".1overf"),
    "pmos_thermal": lambda n: ".xgm.xmp" in n and n.endswith(".id"),
    "cmtrim": lambda n: ".xgm.xmc" in n and (n.endswith(".1overf") or n.endswith(".id")),
    "rb": lambda n: ".xgm.xrb" in n and n.endswith("_thermal"),
}

NOISE_POINTS = (10e3, 100e3, 501.2e3)
NOISE_BAND = (10e3 * 0.999, 501.2e3)


def noise_groups(table, groups=NOISE_GROUPS):
    """Input-referred density (V/rtHz) of each device group, and the total.

    Device entries of the noise plot are output densities, so each group's
    root sum of squares is referred to the input by inoise over onoise.
    """
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        column(table, needed)
    output_total = table["onoise_spectrum"]
    if np.any(output_total <= 0):
        raise MeasurementError("onoise_spectrum is not positive at every point")
    refer = table["inoise_spectrum"] / output_total
    density = {}
    for group, match in groups.items():
        members = [name for name in table if match(name)]
        if not members:
            raise MeasurementError(f"no vectors for {group}")
        stacked = np.column_stack([table[name] for name in members])
        density[group] = np.sqrt((stacked ** 2).sum(axis=1)) * refer
    density["total"] = table["inoise_spectrum"]
    return density


def spot_density(frequency, values, target):
    """Density at the analysis point within 1 % of target."""
    k = int(np.argmin(abs(frequency - target)))
    if abs(frequency[k] / target - 1) > 0.01:
        raise MeasurementError(f"no point at {target} Hz")
    return float(values[k])


def band_rms(frequency, values, low=NOISE_BAND[0], high=NOISE_BAND[1]):
    """Rms of a density over the points in [low, high], trapezoidal in frequency."""
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 2:
        raise MeasurementError(f"fewer than two points between {low:.4g} and {high:.4g} Hz")
    inside = frequency[band]
    if inside[0] > low * 1.01 or inside[-1] < high * 0.99:
        raise MeasurementError(f"the points span {inside[0]:.4g} to {inside[-1]:.4g} Hz, "
                               f"not {low:.4g} to {high:.4g} Hz")
    return float(np.sqrt(np.trapezoid(values[band] ** 2, inside) / (inside[-1] - inside[0])))


# phase drivers

# a switch counts as conducting from 0.1 V below its threshold
SUBTHRESHOLD_V = 0.1


def switch_levels(vdd, vth_n, vth_p):
    """Gate levels at which the n and p switches passing vdd/2 start to conduct."""
    vcm = vdd / 2
    return vcm + vth_n - SUBTHRESHOLD_V, vcm - abs(vth_p) + SUBTHRESHOLD_V


def crossings(t, v, level):
    """Whether the record starts above level, and its rising and falling crossing times."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for i in index:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        (rises if above[i + 1] else falls).append(tc)
    return above[0], rises, falls


def intervals(t, v, level, active_high):
    """(begin, end) spans during which the gate is past level in its active sense."""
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


def conduction_spans(table, level_n, level_p, phases=ROTATION):
    """(begin, end, phase) of every conduction span, n or p side, sorted by begin."""
    t = column(table, "time")
    spans = []
    for k in range(phases):
        on_n = intervals(t, column(table, f"v(ph{k})"), level_n, True)
        if level_p > 0:
            on_p = intervals(t, column(table, f"v(ph{k}_b)"), level_p, False)
        else:
            on_p = []
        spans += [(begin, end, k) for begin, end in union(on_n, on_p)]
    spans.sort()
    return spans


def largest_overlap(spans):
    """Longest time two different phases conduct together, zero when none do."""
    overlap = 0.0
    for i, (begin, end, k) in enumerate(spans):
        for other_begin, other_end, other in spans[i + 1:]:
            if other_begin >= end:
                break
            if other != k:
                overlap = max(overlap, min(end, other_end) - other_begin)
    return overlap


def transition_gaps(spans, period=PHASE_SECONDS, phases=ROTATION):
    """Gaps between consecutive spans, split into ring steps and jumps.

    A gap of half a phase or more is a hold, not a transition.
    """
    gaps, jumps = [], []
    for first, second in zip(spans, spans[1:]):
        gap = second[0] - first[1]
        if gap >= period / 2:
            continue
        (gaps if second[2] == (first[2] + 1) % phases else jumps).append(gap)
    return gaps, jumps


def firing_order(table, spans, vcm, phases=ROTATION, shortest=1e-9):
    """Phase sequence of the q pattern and of the conduction spans."""
    t = column(table, "time")
    q_order = []
    for k in range(phases):
        for begin, end in intervals(t, column(table, f"v(q{k})"), vcm, True):
            if end - begin > shortest:
                q_order.append((begin, k))
    return [k for _, k in sorted(q_order)], [k for _, _, k in spans]


def supply_power(time, current, vdd, start, stop):
    """vdd times the mean supply current over [start, stop] (current into the source)."""
    return vdd * window_mean(time, -current, start, stop)


def edge_skews(table, level_n, level_p, phases=ROTATION, window=PHASE_SECONDS / 2):
    """p-line crossing minus n-line crossing of each edge, (turn-off, turn-on) lists.

    At turn-off the n line falls through level_n and the p line rises through
    level_p, at turn-on the reverse. Each n edge is paired with the nearest p
    edge of the same phase within window, and an n edge without one is left out.
    """
    t = column(table, "time")
    off, on = [], []
    for k in range(phases):
        _, n_rises, n_falls = crossings(t, column(table, f"v(ph{k})"), level_n)
        _, p_rises, p_falls = crossings(t, column(table, f"v(ph{k}_b)"), level_p)
        for n_edges, p_edges, skews in ((n_falls, p_rises, off), (n_rises, p_falls, on)):
            p_edges = np.asarray(p_edges)
            for edge in n_edges:
                if p_edges.size == 0:
                    break
                nearest = p_edges[np.argmin(abs(p_edges - edge))]
                if abs(nearest - edge) < window:
                    skews.append(nearest - edge)
    return off, on


def median_ps(skews, name):
    if not skews:
        raise MeasurementError(f"no {name} edge pairs found")
    return float(np.median(skews)) * 1e12


def phase_figures(table, vdd, vth_n, vth_p, power_window=(27e-9, 57e-9)):
    """Gap, overlap, order and driver power of the phases bench."""
    level_n, level_p = switch_levels(vdd, vth_n, vth_p)
    spans = conduction_spans(table, level_n, level_p)
    if len(spans) < 2 * ROTATION:
        raise MeasurementError(f"only {len(spans)} conduction spans found")
    gaps, jumps = transition_gaps(spans)
    if not gaps or not jumps:
        raise MeasurementError(f"{len(gaps)} rotation and {len(jumps)} jump transitions found")
    q_sequence, ph_sequence = firing_order(table, spans, vdd / 2)
    power = supply_power(table["time"], column(table, "i(vddp)"), vdd, *power_window)
    mid_off, mid_on = edge_skews(table, vdd / 2, vdd / 2)
    skews = {
        "pair_skew_mid_off_ps": median_ps(mid_off, "mid-rail turn-off"),
        "pair_skew_mid_on_ps": median_ps(mid_on, "mid-rail turn-on"),
    }
    # a p switch that cannot conduct at mid-rail has no level to time
    if level_p > 0:
        level_off, level_on = edge_skews(table, level_n, level_p)
        skews["pair_skew_off_ps"] = median_ps(level_off, "turn-off")
        skews["pair_skew_on_ps"] = median_ps(level_on, "turn-on")
    return {
        **skews,
        "level_n_v": level_n,
        "level_p_v": level_p,
        "gap_min_ps": min(gaps) * 1e12,
        "gap_max_ps": max(gaps) * 1e12,
        "overlap_max_ps": largest_overlap(spans) * 1e12,
        "gap_jump_max_ps": max(jumps) * 1e12,
        "transitions": len(gaps) + len(jumps),
        "fired_in_order": int(q_sequence == ph_sequence),
        "driver_power_mw": power * 1e3,
        "q_sequence": q_sequence,
        "ph_sequence": ph_sequence,
    }


# rotating core

STAGE_NAMES = ("g", "h1", "h2", "h3", "h4")


def phase_end_samples(table, first_edge, period=PHASE_SECONDS, lead=0.15e-9, names=STAGE_NAMES):
    """Clock edges, sampling instants lead before them, and the differential samples."""
    t = column(table, "time")
    edges = np.arange(first_edge + period, t[-1], period)
    times = edges - lead
    samples = {}
    for name in names:
        plus = np.interp(times, t, column(table, f"v({name}p)"))
        minus = np.interp(times, t, column(table, f"v({name}n)"))
        samples[name] = plus - minus
    return edges, times, samples


def stage_chain(records):
    """(a, b, rms) of each stage fitted on its upstream record, rms in volts."""
    results = []
    for upstream, output in zip(records[:-1], records[1:]):
        a, b, share = fit_stage(output, upstream)
        results.append((a, b, share * np.ptp(output)))
    return results


def rotating_capacitance(settled, current, period=PHASE_SECONDS):
    """Cr from the differential voltage that a current pair integrates in one phase."""
    if settled.size < 20:
        raise MeasurementError("too few settled g samples")
    swing = np.mean(settled)
    if swing <= 0:
        raise MeasurementError(f"g swing {swing} has the wrong sign")
    return 2 * current * period / swing


def slope_capacitance(t, differential, edges, current, start=1.5e-9, stop=4.0e-9, count=40):
    """Cr plus the g node from the integration slope in the middle of each phase."""
    slopes = []
    for edge in edges[:count]:
        window = (t > edge + start) & (t < edge + stop)
        if np.count_nonzero(window) < 5:
            continue
        slopes.append(np.polyfit(t[window], differential[window], 1)[0])
    if not slopes:
        raise MeasurementError("no integration slopes found")
    slope = np.median(slopes)
    if slope <= 0:
        raise MeasurementError(f"the integration slope {slope:.4g} V/s has the wrong sign")
    return 2 * current / slope


def history_capacitance(rotating, ratio):
    """CH that gives the stage ratio a = CH / (CH + Cr)."""
    if not 0 < ratio < 1:
        raise MeasurementError(f"stage ratio {ratio:.5f} is not between 0 and 1")
    return rotating * ratio / (1 - ratio)


def pole_frequency(ratio, period=PHASE_SECONDS):
    """Pole of one stage in Hz."""
    if not 0 < ratio < 1:
        raise MeasurementError(f"stage ratio {ratio:.5f} is not between 0 and 1")
    return -np.log(ratio) / (2 * np.pi * period)


def rotor_figures(table, first_edge, step_time, current, lead=0.15e-9, settle=100e-9,
                  period=PHASE_SECONDS):
    """Stage fits, effective Cr and CH and the stage pole of the rotor bench."""
    t = column(table, "time")
    if t[-1] < step_time + 1.2e-6:
        raise MeasurementError(f"record ends at {t[-1] * 1e9:.0f} ns, short of the step plus 1.2 us")
    edges, times, samples = phase_end_samples(table, first_edge, period, lead)
    after = times > step_time
    stages = stage_chain([samples[name][after] for name in STAGE_NAMES])

    rotating = rotating_capacitance(samples["g"][times > step_time + settle], current, period)
    differential = table["v(gp)"] - table["v(gn)"]
    with_g = slope_capacitance(t, differential, edges[edges > step_time + settle], current)

    mean_ratio = float(np.mean([a for a, _, _ in stages]))
    return {
        "stages": stages,
        "cr_eff_pf": rotating * 1e12,
        "cr_with_g_pf": with_g * 1e12,
        "a_mean": mean_ratio,
        "ch_eff_pf": history_capacitance(rotating, mean_ratio) * 1e12,
        "ch_over_cr": mean_ratio / (1 - mean_ratio),
        "pole_mhz": pole_frequency(mean_ratio, period) / 1e6,
        "gain_db_at_1ms": 20 * np.log10(1e-3 * period / rotating),
    }


def matrix_step_figures(table, first_edge, step_time, input_step, record=1.5e-6, period=PHASE_SECONDS,
                        lead=0.15e-9):
    """Stage fit, gain and bandwidth of a current step into the rotors and histories.

    input_step is the differential input that the current stands for, so the
    gain reads as the filter's own.
    """
    if column(table, "time")[-1] < step_time + record:
        raise MeasurementError(f"the record ends before {1e6 * (step_time + record):.3g} us")
    _, times, samples = phase_end_samples(table, first_edge, period, lead)
    before = times < step_time
    after = (times > step_time) & (times <= step_time + record)
    if before.sum() < ROTATION or after.sum() < 60:
        raise MeasurementError("the record holds too few phases around the step")
    records = [samples[name][after] - np.mean(samples[name][before][-ROTATION:]) for name in STAGE_NAMES]
    return step_figures(records, input_step, period)
