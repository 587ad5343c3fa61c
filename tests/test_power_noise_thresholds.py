import numpy as np
import pytest

from measure import noise, power, thresholds
from measure.waveform import MeasureError


def test_power_of_a_source_that_feeds_the_stage():
    time = np.linspace(0, 1e-6, 101)
    volts = np.full_like(time, 1.2)
    amps = np.full_like(time, -0.5e-3)
    assert power.delivered(time, [(volts, amps)], 0, 1e-6) == pytest.approx(0.6e-3)
    assert power.delivered(time, [(volts, -amps)], 0, 1e-6) == pytest.approx(-0.6e-3)


def test_power_sums_sources():
    time = np.linspace(0, 1e-6, 101)
    pins = [(np.full_like(time, 1.2), np.full_like(time, -1e-3)), (np.full_like(time, 0.8), np.full_like(time, -0.5e-3))]
    assert power.delivered(time, pins, 0, 1e-6) == pytest.approx(1.6e-3)


def test_flat_density_integrates_to_its_bandwidth():
    frequency = np.logspace(3, 9, 601)
    assert noise.integrate(frequency, np.full_like(frequency, 1e-16), 1e4, 1e9) == pytest.approx(1e-16 * (1e9 - 1e4), rel=1e-3)


def test_density_must_cover_the_band():
    frequency = np.logspace(4, 8, 41)
    with pytest.raises(MeasureError):
        noise.integrate(frequency, np.ones_like(frequency), 1e4, 1e10)
    with pytest.raises(MeasureError):
        noise.integrate(frequency, -np.ones_like(frequency), 1e4, 1e8)


def test_sampled_ktc_of_the_planned_network():
    # 2 kT (Cs + Cf + Cp) / Cs^2 at 85 C with 1.03, 0.26 and 0.2 pF is about 118 uV rms
    variance = noise.sampled_ktc(85, 1.03e-12, 0.26e-12, 0.2e-12)
    assert np.sqrt(variance) == pytest.approx(118.4e-6, rel=0.01)
    with pytest.raises(MeasureError):
        noise.sampled_ktc(85, 0, 0.26e-12, 0.2e-12)


def test_threshold_is_midway_between_the_last_low_and_first_high():
    inputs = np.arange(0.050, 0.075, 0.001)
    assert thresholds.threshold(inputs, inputs > 0.0634) == pytest.approx(0.0635)


def test_threshold_refuses_a_second_switch_or_the_wrong_direction():
    inputs = np.arange(0.0, 0.010, 0.001)
    with pytest.raises(MeasureError):
        thresholds.threshold(inputs, [0, 0, 1, 1, 0, 0, 1, 1, 1, 1])
    with pytest.raises(MeasureError):
        thresholds.threshold(inputs, inputs < 0.005)
    with pytest.raises(MeasureError):
        thresholds.threshold(inputs, np.zeros(10))


def test_worst_error_in_both_orders():
    assert thresholds.worst_error([0.070, 0.050], [0.0625, 0.0625]) == (pytest.approx(0.0125), 1)
    assert thresholds.worst_error([0.050, 0.070], [0.0625, 0.0625]) == (pytest.approx(0.0125), 0)
