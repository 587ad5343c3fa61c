from pathlib import Path

import numpy as np
import pytest

from measure import mismatch
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def residues(gain, errors, offset=0.0):
    """Residues of one channel whose segment k steps by 125 mV plus errors[k] (input-referred), at each code's
    centre and at +-100 mV in code 3."""
    steps = gain * (mismatch.STEP + np.array(errors))
    rows = []
    for value, code in [((n - 3) * mismatch.STEP, n) for n in range(7)] + [(0.1, 3), (-0.1, 3)]:
        decisions = np.arange(6) < code
        rows.append((value, code, gain * value - float(np.sum(steps * (decisions - 0.5))) + offset))
    return rows


def test_gain_and_segment_errors_of_a_known_array():
    errors = [1e-4, -5e-5, 0, 2e-5, 0, -7e-5]
    gain, found = mismatch.channel(residues(4.004, errors, offset=3e-4))
    assert gain == pytest.approx(4.004)
    assert found == pytest.approx(errors, abs=1e-9)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_worst_segment_and_gain_difference_in_either_channel(first, second):
    found = {first: residues(4.002, [0, 0, 2e-4, 0, 0, 0]), second: residues(3.998, [0, -1e-4, 0, 0, 0, 5e-5])}
    figures = mismatch.figures(found)
    assert figures["segment_error_mv"] == pytest.approx(0.2)
    assert figures[f"segment_{first}2_mv"] == pytest.approx(0.2)
    assert figures["gain_mismatch_pct"] == pytest.approx(0.1)


def test_figures_of_a_simulated_table():
    figures = mismatch.figures(mismatch.read_residues(CASES / "residues.txt"))
    # code 3 read -0.399395, 0.000637 and 0.40067 V at -100, 0 and +100 mV
    assert figures["gain_a"] == pytest.approx((0.40067 + 0.399395) / 0.2)
    # code 0 to 1 of channel a: 0.000987512 - 0.000897076 V over the gain
    assert figures["segment_a0_mv"] == pytest.approx(-(0.000987512 - 0.000897076) / figures["gain_a"] * 1e3)


@pytest.mark.parametrize("name", ["residues_one_channel.txt", "residues_garbled.txt", "no_such_file.txt"])
def test_missing_or_garbled_table_fails(name):
    with pytest.raises(MeasureError):
        mismatch.read_residues(CASES / name)


def test_a_residue_far_from_its_code_centre_fails():
    rows = residues(4.0, [0] * 6)
    rows[2] = (rows[2][0], rows[2][1], 0.2)
    with pytest.raises(MeasureError):
        mismatch.channel(rows)


def test_no_gain_without_spread_inputs():
    rows = [row for row in residues(4.0, [0] * 6) if abs(row[0]) != 0.1]
    with pytest.raises(MeasureError):
        mismatch.channel(rows)
