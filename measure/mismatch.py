"""Gain and segment weights of each channel's capacitor array, from residues at known inputs and codes."""

from pathlib import Path

import numpy as np

from .waveform import MeasureError

STEP = 0.125
CODES = range(7)
CENTRE_LIMIT = 0.05


def read_residues(path):
    """{channel: [(input, code, residue), ...]} of the table that the mismatch_array deck writes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["channel", "sample", "input", "code", "residue"]:
        raise MeasureError(f"{path}: not a table of residues")
    found = {}
    for words in lines[1:]:
        try:
            channel, _, value, code, residue = words[0], int(words[1]), float(words[2]), float(words[3]), float(words[4])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: unreadable row {' '.join(words)!r}") from None
        if len(words) != 5 or channel not in ("a", "b") or not np.isfinite([value, code, residue]).all():
            raise MeasureError(f"{path}: unreadable row {' '.join(words)!r}")
        if code != round(code):
            raise MeasureError(f"{path}: code {code} is not a whole number")
        found.setdefault(channel, []).append((value, int(code), residue))
    if sorted(found) != ["a", "b"]:
        raise MeasureError(f"{path}: residues of channels {sorted(found)}, not a and b")
    return found


def channel(rows):
    """Gain (slope of the residue over the input within one code) and the input-referred error of each segment's
    step, in V. Flipping segment k moves the residue by the gain times 125 mV less the segment's own step, so the
    step between the centres of codes k and k + 1 is the error times the gain."""
    centres = {}
    for value, code, residue in rows:
        if abs(value - (code - 3) * STEP) < 1e-9:
            centres[code] = residue
    if sorted(centres) != list(CODES):
        raise MeasureError(f"centre residues of codes {sorted(centres)}, not 0 to 6")
    far = [code for code, residue in centres.items() if abs(residue) > CENTRE_LIMIT]
    if far:
        raise MeasureError(f"the residue at the centre of code {far[0]} is {centres[far[0]] * 1e3:.4g} mV")

    gains = []
    for code in CODES:
        inputs = np.array([(value, residue) for value, one, residue in rows if one == code])
        if len(inputs) >= 2 and np.ptp(inputs[:, 0]) > 0.05:
            gains.append(np.polyfit(inputs[:, 0], inputs[:, 1], 1)[0])
    if len(gains) != 1:
        raise MeasureError(f"{len(gains)} codes have inputs spread for a gain, not one")
    gain = float(gains[0])
    if not 3 < gain < 5:
        raise MeasureError(f"a residue gain of {gain:.4g} is not believable")
    errors = [-(centres[code + 1] - centres[code]) / gain for code in CODES[:-1]]
    return gain, errors


def figures(found):
    results = {}
    worst = 0.0
    for name in ("a", "b"):
        gain, errors = channel(found[name])
        results[f"gain_{name}"] = gain
        for segment, error in enumerate(errors):
            results[f"segment_{name}{segment}_mv"] = error * 1e3
        worst = max(worst, max(abs(error) for error in errors))
    mean = (results["gain_a"] + results["gain_b"]) / 2
    results["gain_mismatch_pct"] = abs(results["gain_a"] - results["gain_b"]) / mean * 100
    results["segment_error_mv"] = worst * 1e3
    return results
