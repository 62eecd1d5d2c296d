"""Figures of the whole-filter benches, computed from their raw files."""

import re

import numpy as np

from . import blocks, cmfb, reject, stages
from .rawfile import read_raw, vector
from .stages import MeasurementError

ROTATION = 6
POWER_ROTATIONS = 20
RING = [f"v(q{k})" for k in range(ROTATION)]


def _differential(data, positive, negative):
    return vector(data, positive) - vector(data, negative)


def _phase_ends(data, vdd):
    return stages.rising_edges(vector(data, "time"), vector(data, "v(clk)"), vdd / 2)


def step(raw_path, vdd, step_time, record, nodes):
    """Stage fit, gain, bandwidth and supply power of the step bench.

    nodes lists the (positive, negative) vectors of x_0 (integrating node)
    to x_4 (output).
    """
    return step_from_data(read_raw(raw_path), vdd, step_time, record, nodes)


def step_from_data(data, vdd, step_time, record, nodes):
    time = vector(data, "time")
    edges = _phase_ends(data, vdd)
    before = edges[(edges < step_time)][-ROTATION:]
    after = edges[(edges > step_time) & (edges <= step_time + record)]
    if len(before) < ROTATION or len(after) < 60:
        raise MeasurementError("the record holds too few phases around the step")

    def sampled(positive, negative):
        values = _differential(data, positive, negative)
        base = np.mean(stages.sample(time, values, before))
        return stages.sample(time, values, after) - base

    records = [sampled(*pair) for pair in nodes]
    input_step = float(np.median(sampled("v(inp)", "v(inn)")[:20]))
    figures = stages.step_figures(records, input_step)

    figures["power_mw"] = supply_power(data, vdd, step_time)
    figures["input_step_mv"] = 1e3 * input_step
    return figures


def _power_window_start(step_time):
    return step_time - POWER_ROTATIONS * ROTATION * stages.PHASE_SECONDS


def supply_power(data, vdd, step_time):
    """Mean power from the vdd source in mW over the 20 rotations before step_time."""
    time = vector(data, "time")
    power = 1e3 * vdd * stages.window_mean(time, -vector(data, "i(vdd)"), _power_window_start(step_time), step_time)
    if power <= 0:
        raise MeasurementError(f"the vdd source delivers no power ({power:.4g} mW)")
    return power


def check_ring(data, vdd, step_time):
    """Fails unless the sequencer runs its ring with hold and err low over the power window.

    Each output is read mid-phase, and exactly one q must be high, one place
    further round the ring at every clock edge.
    """
    time = vector(data, "time")
    edges = _phase_ends(data, vdd)
    middles = edges[(edges >= _power_window_start(step_time)) & (edges < step_time)] + stages.PHASE_SECONDS / 2
    if len(middles) < POWER_ROTATIONS * ROTATION - 1:
        raise MeasurementError(f"only {len(middles)} clock edges in the power window")
    high = np.array([stages.sample(time, vector(data, name), middles) > vdd / 2 for name in RING])
    if not np.all(high.sum(axis=0) == 1):
        raise MeasurementError("q is not one-hot in the power window")
    if np.any(np.diff(np.argmax(high, axis=0)) % ROTATION != 1):
        raise MeasurementError("the ring does not step q0 to q5 in order in the power window")
    for name in ("v(hq)", "v(err)"):
        if np.any(stages.sample(time, vector(data, name), middles) > vdd / 2):
            raise MeasurementError(f"{name} is high in the power window")


def common_mode_error(data, vdd, settle_time, stop=None):
    """Output common mode less vdd/2, averaged from settle_time to stop (one rotation by default)."""
    if stop is None:
        stop = settle_time + ROTATION * stages.PHASE_SECONDS
    time = vector(data, "time")
    output = 0.5 * (vector(data, "v(outp)") + vector(data, "v(outn)"))
    return stages.window_mean(time, output, settle_time, stop) - vdd / 2


def bias_error_at_hold_fall(data, vdd, pairs, after=0.0, gate_delay=20e-9, bias_delay=900e-9):
    """Largest |gate - bias| left when hold falls, in volts, and the fall instant.

    Each gate is read gate_delay after hold falls, once the edge's feedthrough
    has passed and the gate is isolated, and compared with its bias line
    bias_delay after the fall, once the line has recovered from the boost
    turning off. That is the error that RB must remove later.
    """
    time = vector(data, "time")
    falls = stages.crossing_times(time, vector(data, "v(xdut.hold)"), vdd / 2, rising=False)
    falls = falls[falls > after]
    if len(falls) == 0:
        raise MeasurementError(f"hold never falls after {after:.4g} s")
    instant = float(falls[0])
    errors = []
    for gate, bias in pairs:
        gate_value = stages.sample(time, vector(data, gate), np.array([instant + gate_delay]))[0]
        bias_value = stages.sample(time, vector(data, bias), np.array([instant + bias_delay]))[0]
        errors.append(abs(gate_value - bias_value))
    return float(max(errors)), instant


def common_mode(data, vdd, settle_time, settled_window):
    """Output common-mode error at settle_time, signed and absolute, in mV.

    cm_settled_mv is the signed mean over settled_window, which must hold
    whole periods of any tone then running.
    """
    offset = common_mode_error(data, vdd, settle_time)
    settled = common_mode_error(data, vdd, *settled_window)
    return {"cm_offset_mv": 1e3 * offset, "cm_error_mv": 1e3 * abs(offset), "cm_settled_mv": 1e3 * settled}


def loop_gain(data, vdd, frequencies, voltage_window, current_window, voltage, current):
    """Crossover and phase margin of the common-mode loop opened at vcmfb.

    voltage_window and current_window are the (start, stop) of the fits with
    the series and the shunt tones on; voltage and current are the set
    amplitude of every tone.
    """
    time = vector(data, "time")
    edges = _phase_ends(data, vdd)

    def fitted(values, window):
        return cmfb.phasors(edges, stages.sample(time, values, edges), frequencies, *window)

    load_side = vector(data, "v(vcmfb_x)")
    driver_side = vector(data, "v(vcmfb_y)")
    load_current = vector(data, "i(vix)")
    injected = vector(data, "i(viy)")

    voltage_x = fitted(load_side, voltage_window)
    voltage_y = fitted(driver_side, voltage_window)
    cmfb.check_injection(fitted(load_side - driver_side, voltage_window), voltage, "series voltage")
    current_x = fitted(load_current, current_window)
    current_y = fitted(injected - load_current, current_window)
    cmfb.check_injection(fitted(injected, current_window), current, "shunt current")

    ratio = cmfb.return_ratio(voltage_x, voltage_y, current_x, current_y)
    unity, margin = cmfb.crossover(frequencies, ratio)
    figures = {"crossover_mhz": unity / 1e6, "pm_deg": margin}
    for frequency, value in zip(frequencies, ratio):
        label = f"{frequency / 1e6:.2f}".replace(".", "p")
        figures[f"loop_db_{label}mhz"] = 20 * np.log10(abs(value))
        figures[f"loop_deg_{label}mhz"] = float(np.degrees(np.angle(value)))
    return figures


def rejection(raw_tone, raw_null, vdd, step_time, step_amplitude, tone_start,
              tone_amplitude, frequency, periods=6, settle=2e-6):
    """Rejection of the tone against the settled step, with a null run."""
    amplitudes = []
    levels = []
    for path in (raw_tone, raw_null):
        data = read_raw(path)
        time = vector(data, "time")
        edges = _phase_ends(data, vdd)
        output = _differential(data, "v(outp)", "v(outn)")
        samples = stages.sample(time, output, edges)
        base = np.mean(samples[(edges < step_time)][-ROTATION:])
        offset, _, amplitude = reject.tone_fit(edges, samples - base, frequency,
                                               tone_start + settle, periods)
        levels.append(offset)
        amplitudes.append(amplitude)
    null_db = 20 * np.log10(amplitudes[0] / max(amplitudes[1], 1e-30))
    if null_db < 20:
        raise MeasurementError(f"the null run reads only {null_db:.1f} dB below the tone")
    return {
        "rejection_db": reject.rejection_db(levels[0], step_amplitude, amplitudes[0], tone_amplitude),
        "null_db": float(null_db),
        "tone_output_uv": 1e6 * amplitudes[0],
        "step_level_mv": 1e3 * levels[0],
    }


def read_spectrum(path):
    """Two columns, frequency and density, as ngspice's wrdata writes them."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if len(values) < 2:
                raise MeasurementError(f"{path}:{number}: fewer than two columns")
            rows.append(values[:2])
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no spectrum")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def printed(log_path, name):
    """Last value that the deck printed as 'name = number' in its log."""
    with open(log_path, errors="replace") as handle:
        found = re.findall(rf"^{re.escape(name)} = ([0-9.eE+-]+)\s*$", handle.read(), flags=re.M)
    if not found:
        raise MeasurementError(f"{log_path}: the deck printed no {name}")
    return float(found[-1])


def tone_distortion(data, vdd, frequency, start, stop):
    """Gain, HD2 and HD3 of the output at the phase ends from start to stop, whole periods."""
    time = vector(data, "time")
    edges = _phase_ends(data, vdd)
    ends = edges[(edges >= start) & (edges < stop)]
    expected = round((stop - start) / stages.PHASE_SECONDS)
    periods = (stop - start) * frequency
    if len(ends) != expected or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasurementError(f"{len(ends)} phase ends from {start:.4g} to {stop:.4g} s, not whole periods")
    output = stages.sample(time, _differential(data, "v(outp)", "v(outn)"), ends)
    source = stages.sample(time, _differential(data, "v(inp)", "v(inn)"), ends)
    amplitudes, residual = blocks.harmonic_fit(ends, output, frequency)
    tone_in, _ = blocks.harmonic_fit(ends, source, frequency, harmonics=1)
    if amplitudes[0] <= 0 or tone_in[0] <= 0:
        raise MeasurementError("the tone is not in the output")
    return {
        "tone_in_mv": 1e3 * tone_in[0],
        "tone_out_mv": 1e3 * amplitudes[0],
        "tone_gain_db": 20 * np.log10(amplitudes[0] / tone_in[0]),
        "hd2_dbc": 20 * np.log10(amplitudes[1] / amplitudes[0]),
        "hd3_dbc": 20 * np.log10(amplitudes[2] / amplitudes[0]),
        "fit_residual_uv": 1e6 * residual,
    }
