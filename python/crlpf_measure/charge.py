"""Capacitance of a node from a known charge and the settled voltage step it makes."""

import numpy as np

from .blocks import column
from .stages import MeasurementError

SLOT = 10e-9
ROTATION = 6

# instants of the rotor_cr deck
OFF_WINDOW = (1.5e-9, 4.5e-9)
HISTORY_WINDOW = (5.0e-9, 13.0e-9)
FIRST_SLOT = 25e-9
SLOT_WINDOW = (3.0e-9, 9.5e-9)
MEASURED_CYCLE = 1


def charge(time, current, start, stop):
    """Integral of the current from start to stop, trapezoidal, with interpolated ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def step_capacitance(time, voltage, current, start, stop, smallest_step=1e-3):
    """Charge delivered between two settled instants over the voltage step between them."""
    delivered = charge(time, current, start, stop)
    step = float(np.interp(stop, time, voltage) - np.interp(start, time, voltage))
    if abs(step) < smallest_step:
        raise MeasurementError(f"a step of {step * 1e3:.3g} mV is too small to measure")
    value = delivered / step
    if value <= 0:
        raise MeasurementError(f"charge {delivered:.3g} C and step {step:.3g} V have opposite signs")
    return value


def spread_pct(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasurementError("a spread needs at least two values")
    return float((values.max() - values.min()) / values.mean() * 100)


def slot_window(slot):
    start = FIRST_SLOT + slot * SLOT
    return start + SLOT_WINDOW[0], start + SLOT_WINDOW[1]


def rotor_capacitances(table):
    """Cr of each rotating capacitor, the g node alone, each CH, and the ratio spreads."""
    time = column(table, "time")
    g = column(table, "v(g)")
    g_current = column(table, "i(vmg)")

    g_alone = step_capacitance(time, g, g_current, *OFF_WINDOW)
    rotating = []
    for index in range(ROTATION):
        slot = MEASURED_CYCLE * ROTATION + index
        rotating.append(step_capacitance(time, g, g_current, *slot_window(slot)) - g_alone)

    history = []
    for index in range(1, 5):
        history.append(step_capacitance(time, column(table, f"v(h{index})"),
                                        column(table, f"i(vmh{index})"), *HISTORY_WINDOW))

    ratios = [ch / cr for ch in history for cr in rotating]
    return {
        "g_alone": g_alone,
        "rotating": rotating,
        "history": history,
        "cr_spread_pct": spread_pct(rotating),
        "ratio_mean": float(np.mean(ratios)),
        "ratio_spread_pct": spread_pct(ratios),
    }
