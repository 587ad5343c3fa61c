"""Input-referred noise: integrated .noise output density and the sampled kT/C term."""

import numpy as np

from .waveform import MeasureError

BOLTZMANN = 1.380649e-23


def integrate(frequency, density, low, high):
    """Integral of a density in V^2/Hz (or V/sqrt(Hz) with amplitude=True by the caller) over [low, high], by the
    trapezoid rule on log-spaced points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError(f"the density covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise density is negative or not finite")
    inside = (frequency >= low) & (frequency <= high)
    return float(np.trapezoid(density[inside], frequency[inside]))


def sampled_ktc(temperature_c, sampling, feedback, parasitic):
    """Differential input-referred variance of bottom-plate sampling, 2 kT (Cs + Cf + Cp) / Cs^2, in V^2."""
    if min(sampling, feedback) <= 0 or parasitic < 0:
        raise MeasureError("capacitances must be positive")
    return 2 * BOLTZMANN * (temperature_c + 273.15) * (sampling + feedback + parasitic) / sampling ** 2
