"""Comparator thresholds from a stepped input and the decisions taken at each strobe."""

import numpy as np

from .waveform import MeasureError


def threshold(inputs, decisions):
    """Input at which one comparator's decision turns from 0 to 1: midway between the last 0 and the first 1.
    The decisions must switch exactly once, in the rising direction."""
    inputs, decisions = np.asarray(inputs, float), np.asarray(decisions, bool)
    order = np.argsort(inputs)
    inputs, decisions = inputs[order], decisions[order]
    changes = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if changes.size != 1 or decisions[0] or not decisions[-1]:
        raise MeasureError(f"the decisions switch {changes.size} times over {inputs[0]:.4f} to {inputs[-1]:.4f} V")
    index = changes[0]
    return float((inputs[index] + inputs[index + 1]) / 2)


def worst_error(found, ideal):
    """(largest |found - ideal|, index of that comparator)."""
    errors = np.abs(np.asarray(found, float) - np.asarray(ideal, float))
    return float(errors.max()), int(errors.argmax())
