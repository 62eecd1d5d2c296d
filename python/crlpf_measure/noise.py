"""Input noise: band average of a density and the switched-capacitor kT/C.

The kT/C part follows every event of one rotating capacitor: its reset, its
integration and its four charge-sharing events. When a switch between Cr and
CH opens, charge is conserved and the voltage across the switch carries
kT / (Cr CH / (Cr + CH)). CH keeps -(1 - a) of it and Cr carries a of it on
to the next stage, so the first sharing events largely cancel. The opening
of the g-side switch at the end of integration is the same kind of event,
with the g node's own capacitance in place of CH.
"""

import numpy as np

from .stages import PHASE_SECONDS, MeasurementError

BOLTZMANN = 1.380649e-23


def band_average(frequencies, density, low=10e3, high=500e3):
    """Rms average of a density (V/rtHz) over [low, high], linear in frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise MeasurementError("the noise spectrum is empty or its columns differ in length")
    if not np.all(np.diff(frequencies) > 0):
        raise MeasurementError("the noise spectrum's frequencies do not rise")
    if frequencies[0] > low or frequencies[-1] < high:
        raise MeasurementError(
            f"the spectrum spans {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("the noise density holds a negative or non-finite value")
    grid = np.geomspace(low, high, 4001)
    power = np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(density, 1e-30) ** 2))
    return float(np.sqrt(np.trapezoid(np.exp(power), grid) / (high - low)))


def switched_capacitor_density(frequencies, rotating, history, front_gain, kelvin,
                               phase_seconds=PHASE_SECONDS, integrating=0.0):
    """Differential input-referred kT/C density (V/rtHz) of both sides.

    rotating is the effective Cr, history the four effective CH, front_gain
    the gain gm Ti / Cr from the input to the integrated Cr voltage, and
    integrating the capacitance that the g node keeps when its switch opens.
    """
    if rotating <= 0 or len(history) != 4 or min(history) <= 0:
        raise MeasurementError("capacitances must be positive, with four history capacitors")
    if front_gain <= 0 or kelvin <= 0:
        raise MeasurementError("gain and temperature must be positive")
    if integrating < 0:
        raise MeasurementError("the g-node capacitance must not be negative")
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float) * phase_seconds)
    kt = BOLTZMANN * kelvin
    ratios = [capacitance / (capacitance + rotating) for capacitance in history]

    # x_k = S_k c_(k-1) + J_k d_k and c_k = x_k + d_k
    sharing = [(1 - a) * z_inverse / (1 - a * z_inverse) for a in ratios]
    injection = [-(1 - a) / (1 - a * z_inverse) for a in ratios]
    to_output = [np.prod(sharing[k:], axis=0) for k in range(4)]

    # the g node shares with each fresh Cr, so signal and reset noise pass a stage of its own
    held = integrating / (integrating + rotating)
    front = (1 - held) / (1 - held * z_inverse)

    # reset noise rides with the signal on the integrating capacitor
    output_power = kt / rotating * np.abs(front * to_output[0]) ** 2
    if integrating > 0:
        series = rotating * integrating / (rotating + integrating)
        output_power = output_power + kt / series * np.abs((1 - front) * to_output[0]) ** 2
    for k, a in enumerate(ratios):
        series = rotating * history[k] / (rotating + history[k])
        if k < 3:
            response = (1 + injection[k]) * to_output[k + 1]
        else:
            response = injection[k]
        output_power = output_power + kt / series * np.abs(response) ** 2

    signal = front_gain * np.abs(front * to_output[0])
    one_sided = 2 * phase_seconds * output_power
    return np.sqrt(2 * one_sided) / signal
