"""Return ratio of the common-mode loop from tones injected at one break point.

The loop is opened at vcmfb, between the OTA output (driver side, y) and the
gm-cell trim gates (load side, x). A series voltage source carries tones in
one window and a shunt current source carries the same tones in a second
window. The load impedance at the break point is of the same order as the
OTA output impedance, so voltage injection alone would misread the loop, and
both ratios are combined by Middlebrook's double-injection formula.
"""

import numpy as np

from .stages import MeasurementError


def phasors(instants, values, frequencies, start, stop):
    """Complex amplitude of each tone over [start, stop).

    Fits an offset, a slope and a cosine and sine per tone jointly by least
    squares, so that value(t) ~ Re(a exp(j 2 pi f t)) for each tone. The
    window must hold whole periods of every tone.
    """
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if instants.shape != values.shape:
        raise MeasurementError("instants and values differ in length")
    if len(frequencies) == 0 or np.any(frequencies <= 0):
        raise MeasurementError("the tone frequencies must be positive")
    cycles = (stop - start) * frequencies
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-3) or np.any(np.round(cycles) < 1):
        raise MeasurementError(f"{start:.4g} to {stop:.4g} s is not a whole number of periods of every tone")
    if len(instants) == 0 or instants[0] > start or instants[-1] < stop - (stop - start) / 50:
        raise MeasurementError(f"the record does not cover {start:.4g} to {stop:.4g} s")
    window = (instants >= start) & (instants < stop)
    time = instants[window]
    record = values[window]
    if len(time) < 4 * len(frequencies) + 8:
        raise MeasurementError("too few samples in the fit window")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("the record holds a value that is not finite")

    columns = [np.ones_like(time), time - start]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * time
        columns += [np.cos(angle), np.sin(angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), record, rcond=None)
    cosine = coefficients[2::2]
    sine = coefficients[3::2]
    return cosine - 1j * sine


def check_injection(found, amplitude, what):
    """Fail unless every fitted tone of the injected source has its set amplitude."""
    found = np.abs(np.asarray(found, dtype=complex))
    if not np.all(np.isfinite(found)) or np.any(np.abs(found - amplitude) > 0.05 * amplitude):
        raise MeasurementError(f"the {what} tones read {found} against {amplitude:.3g} set in the deck")


def return_ratio(voltage_x, voltage_y, current_x, current_y):
    """Return ratio T from the phasors of both injections.

    voltage_x and voltage_y are the load-side and driver-side voltages with
    the series source on. current_x and current_y are the currents from the
    break point into the load and into the driver with the shunt source on.
    T is positive at low frequency for negative feedback.
    """
    arrays = [np.asarray(item, dtype=complex) for item in (voltage_x, voltage_y, current_x, current_y)]
    for item in arrays:
        if np.any(np.abs(item) == 0) or not np.all(np.isfinite(item)):
            raise MeasurementError("a tone is missing from an injection record")
    voltage_x, voltage_y, current_x, current_y = arrays
    by_voltage = -voltage_y / voltage_x
    by_current = current_y / current_x
    return (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def crossover(frequencies, ratio):
    """Unity-gain frequency in Hz and phase margin in degrees.

    Magnitude and phase are interpolated linearly in log frequency between
    the two tones around the first crossing of |T| = 1.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    order = np.argsort(frequencies)
    frequencies, ratio = frequencies[order], ratio[order]
    if len(frequencies) < 2:
        raise MeasurementError("a crossover needs at least two tones")
    if not np.all(np.isfinite(ratio)):
        raise MeasurementError("the return ratio is not finite")
    magnitude = np.log(np.abs(ratio))
    phase = np.unwrap(np.angle(ratio))
    # a loop of the wrong sign reads near +180 deg less its lag
    if not -np.pi < phase[0] < np.pi / 6:
        raise MeasurementError(
            f"the loop is not negative feedback at {frequencies[0]:.4g} Hz (phase {np.degrees(phase[0]):.1f} deg)")
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if magnitude[0] < 0 or len(below) == 0:
        raise MeasurementError(
            f"|T| does not fall through 1 between {frequencies[0]:.4g} and {frequencies[-1]:.4g} Hz "
            f"(|T| from {np.abs(ratio[0]):.3g} to {np.abs(ratio[-1]):.3g})")
    index = below[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logs = np.log(frequencies)
    unity = float(np.exp(logs[index] + share * (logs[index + 1] - logs[index])))
    angle = phase[index] + share * (phase[index + 1] - phase[index])
    return unity, float(180 + np.degrees(angle))
