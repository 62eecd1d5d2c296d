"""Tone amplitude by a joint fit of offset, slope and sine over whole periods."""

import numpy as np

from .stages import MeasurementError


def tone_fit(time, values, frequency, start, periods):
    """Fit offset + slope t + A cos + B sin over whole periods from start.

    Returns the offset, the slope and the tone's amplitude.
    """
    stop = start + periods / frequency
    window = (time >= start) & (time < stop - 1e-15)
    if time[-1] < stop - 1e-12 or window.sum() < 4 * periods:
        raise MeasurementError(
            f"the record ends at {time[-1]:.4g} s, before {periods} periods from {start:.4g} s")
    t = time[window] - start
    omega = 2 * np.pi * frequency
    design = np.column_stack([np.ones_like(t), t, np.cos(omega * t), np.sin(omega * t)])
    coefficients, *_ = np.linalg.lstsq(design, values[window], rcond=None)
    offset, slope, cosine, sine = coefficients
    return offset, slope, float(np.hypot(cosine, sine))


def rejection_db(step_level, step_amplitude, tone_output, tone_amplitude):
    """Tone gain below the dc gain, in dB."""
    if step_amplitude == 0 or tone_amplitude == 0:
        raise MeasurementError("a reference amplitude is zero")
    dc_gain = step_level / step_amplitude
    if dc_gain <= 0:
        raise MeasurementError(f"the dc gain {dc_gain:.4g} is not positive")
    if tone_output <= 0:
        raise MeasurementError("the tone is not in the output")
    return float(20 * np.log10(dc_gain / (tone_output / tone_amplitude)))
