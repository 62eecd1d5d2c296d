"""Damping and phase margin from a second-order fit of a settling record."""

import numpy as np

from .stages import MeasurementError


def second_order_fit(samples, interval):
    """Fit y[n] = c + p y[n-1] + q y[n-2] to uniformly spaced samples.

    Returns the natural frequency in rad/s and the damping ratio of the
    two continuous-time poles.
    """
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 12:
        raise MeasurementError("a second-order fit needs at least 12 samples")
    if np.ptp(samples) <= 0:
        raise MeasurementError("the record does not move")
    design = np.column_stack([np.ones(len(samples) - 2), samples[1:-1], samples[:-2]])
    (_, p, q), *_ = np.linalg.lstsq(design, samples[2:], rcond=None)
    roots = np.roots([1.0, -p, -q]).astype(complex)
    if np.any(np.abs(roots) >= 1) or np.any(np.abs(roots) == 0):
        raise MeasurementError(f"the fitted poles {roots} do not settle")
    if np.any((np.abs(roots.imag) < 1e-12) & (roots.real < 0)):
        raise MeasurementError("a fitted pole lies on the negative real axis (sampled too slowly)")
    poles = np.log(roots) / interval
    natural = float(np.sqrt(np.real(poles[0] * poles[1])))
    damping = float(-np.real(poles[0] + poles[1]) / (2 * natural))
    return natural, damping


def phase_margin_deg(damping):
    """Phase margin of the two-pole loop whose closed loop has this damping."""
    if damping <= 0:
        raise MeasurementError(f"damping {damping:.3g} is not positive")
    root = np.sqrt(np.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
    return float(np.degrees(np.arctan2(2 * damping, root)))
