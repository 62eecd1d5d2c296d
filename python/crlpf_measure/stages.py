"""Phase-end sampling and the stage fit of the charge-rotating filter.

Samples are taken at the end of every phase. Stage k follows
x_k[n] = a_k x_k[n-1] + b_k x_{k-1}[n-1], where x_0 is the integrating
capacitor at the end of its integration phase.
"""

import numpy as np

PHASE_SECONDS = 5e-9


class MeasurementError(ValueError):
    pass


def crossing_times(time, values, threshold, rising=True):
    """Times at which a waveform crosses the threshold, interpolated."""
    above = values >= threshold
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[indices], time[indices + 1]
    v0, v1 = values[indices], values[indices + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, clock, threshold):
    """Times at which the clock crosses the threshold going up, interpolated."""
    edges = crossing_times(time, clock, threshold)
    if len(edges) < 2:
        raise MeasurementError("the clock has fewer than two rising edges")
    return edges


def window_mean(time, values, start, stop):
    """Time average of a waveform over [start, stop], which the record must cover."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 2 or time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the record does not cover {start:.4g} to {stop:.4g} s")
    return float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))


def sample(time, values, instants):
    """Linear interpolation of a waveform at the given instants."""
    if len(time) < 2 or instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("sampling instants lie outside the record")
    return np.interp(instants, time, values)


def fit_stage(output, upstream):
    """Least-squares a, b of output[n] = a output[n-1] + b upstream[n-1].

    Returns a, b and the rms residual as a share of the output's span.
    """
    output = np.asarray(output, dtype=float)
    upstream = np.asarray(upstream, dtype=float)
    if len(output) != len(upstream) or len(output) < 8:
        raise MeasurementError("a stage fit needs two equal records of at least 8 samples")
    span = np.ptp(output)
    if not np.isfinite(span) or span <= 0:
        raise MeasurementError("the stage output does not move")
    design = np.column_stack([output[:-1], upstream[:-1]])
    (a, b), *_ = np.linalg.lstsq(design, output[1:], rcond=None)
    residual = output[1:] - design @ np.array([a, b])
    return a, b, float(np.sqrt(np.mean(residual ** 2)) / span)


def cascade_response(poles, weights, frequencies, phase_seconds=PHASE_SECONDS):
    """Complex response of the product of b z^-1 / (1 - a z^-1) stages."""
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequencies) * phase_seconds)
    response = np.ones_like(z_inverse)
    for a, b in zip(poles, weights):
        response = response * b * z_inverse / (1 - a * z_inverse)
    return response


def bandwidth(poles, phase_seconds=PHASE_SECONDS):
    """3 dB frequency of the cascade, in Hz."""
    for a in poles:
        if not 0 < a < 1:
            raise MeasurementError(f"stage ratio {a:.5f} is not a stable low-pass pole")
    nyquist = 0.5 / phase_seconds

    def loss(frequency):
        return abs(cascade_response(poles, [1 - a for a in poles], [frequency], phase_seconds)[0])

    low, high = 0.0, nyquist
    if loss(high) > 1 / np.sqrt(2):
        raise MeasurementError("the cascade does not fall 3 dB below Nyquist")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if loss(middle) > 1 / np.sqrt(2):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def step_figures(records, input_step, phase_seconds=PHASE_SECONDS):
    """Figures of a step response sampled at phase ends.

    records holds x_0 (integrating capacitor) to x_4 (output) as arrays that
    start at the step, with the level before the step already removed.
    """
    if len(records) < 2:
        raise MeasurementError("a step needs the integrating node and at least one stage")
    if not np.isfinite(input_step) or input_step == 0:
        raise MeasurementError("the input step is zero")
    front_gain = np.median(records[0][1:9]) / input_step
    poles, weights, residuals = [], [], []
    for upstream, output in zip(records[:-1], records[1:]):
        a, b, residual = fit_stage(output, upstream)
        poles.append(a)
        weights.append(b)
        residuals.append(residual)
    dc_gain = front_gain * np.prod([b / (1 - a) for a, b in zip(poles, weights)])
    if dc_gain <= 0:
        raise MeasurementError(f"the filter inverts (dc gain {dc_gain:.4g}): a sign is flipped")
    return {
        "front_gain": front_gain,
        "poles": poles,
        "weights": weights,
        "fit_residual_pct": 100 * max(residuals),
        "gain_db": 20 * np.log10(dc_gain),
        "bw_khz": bandwidth(poles, phase_seconds) / 1e3,
    }
