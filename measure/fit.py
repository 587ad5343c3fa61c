"""Sine fits and ramp errors of reconstructed samples."""

import numpy as np

from .waveform import MeasureError


def sine_fit(values, cycles_per_sample):
    """Three-parameter least-squares fit at a known frequency. Returns (amplitude, phase, offset, deviations)."""
    values = np.asarray(values, dtype=float)
    if values.size < 4:
        raise MeasureError(f"{values.size} samples are too few for a sine fit")
    angle = 2 * np.pi * cycles_per_sample * np.arange(values.size)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    deviations = values - basis @ np.array([cosine, sine, offset])
    return float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine)), float(offset), deviations


def largest_deviation(values, cycles_per_sample):
    return float(np.max(np.abs(sine_fit(values, cycles_per_sample)[3])))


def ramp_error(reconstructed, applied):
    """Largest error of the reconstruction after its mean offset is removed."""
    reconstructed, applied = np.asarray(reconstructed, float), np.asarray(applied, float)
    if reconstructed.shape != applied.shape or reconstructed.size < 2:
        raise MeasureError("the reconstruction and the applied input must be equal lists of two or more")
    error = reconstructed - applied
    return float(np.max(np.abs(error - error.mean())))
