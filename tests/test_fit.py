import numpy as np
import pytest

from measure.fit import largest_deviation, ramp_error, sine_fit
from measure.waveform import MeasureError


def test_sine_fit_recovers_amplitude_phase_and_offset():
    k = np.arange(32)
    values = 0.3 * np.cos(2 * np.pi * 15 / 32 * k + 0.4) + 0.01
    amplitude, phase, offset, deviations = sine_fit(values, 15 / 32)
    assert amplitude == pytest.approx(0.3)
    assert phase == pytest.approx(0.4)
    assert offset == pytest.approx(0.01)
    assert np.max(np.abs(deviations)) < 1e-12


def test_one_bad_sample_shows_as_deviation():
    k = np.arange(32)
    values = 0.3 * np.sin(2 * np.pi * 15 / 32 * k)
    values[7] += 2e-3
    assert largest_deviation(values, 15 / 32) == pytest.approx(2e-3 * (1 - 3 / 32), rel=0.05)


def test_fit_needs_samples():
    with pytest.raises(MeasureError):
        sine_fit([0.1, 0.2], 0.25)


def test_ramp_error_removes_the_mean_offset():
    assert ramp_error([0.101, 0.197], [0.1, 0.2]) == pytest.approx(0.002)
    assert ramp_error([0.197, 0.101], [0.2, 0.1]) == pytest.approx(0.002)
    assert ramp_error([0.105, 0.205, 0.305], [0.1, 0.2, 0.3]) == pytest.approx(0.0, abs=1e-15)


def test_ramp_error_picks_the_worst_of_unequal_errors():
    assert ramp_error([0.0, 0.0, 0.004], [0.0, 0.0, 0.0]) == pytest.approx(0.004 * 2 / 3)
    assert ramp_error([0.004, 0.0, 0.0], [0.0, 0.0, 0.0]) == pytest.approx(0.004 * 2 / 3)


def test_ramp_lists_must_match():
    with pytest.raises(MeasureError):
        ramp_error([0.1, 0.2], [0.1])
