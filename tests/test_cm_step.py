import numpy as np
import pytest

from measure import cm_step
from measure.waveform import MeasureError

PERIOD = 200e-9
STEP = 1.12e-6


def second_order(time, damping, natural):
    """Unit step response of a second-order loop, zero before STEP."""
    t = np.clip(time - STEP, 0, None)
    damped = natural * np.sqrt(1 - damping ** 2)
    phase = np.arccos(damping)
    return 1 - np.exp(-damping * natural * t) * np.sin(damped * t + phase) / np.sqrt(1 - damping ** 2)


def pulse(time, damping, natural):
    """Response of an integrating loop to a current step: a damped sine, zero before STEP."""
    t = np.clip(time - STEP, 0, None)
    return np.exp(-damping * natural * t) * np.sin(natural * np.sqrt(1 - damping ** 2) * t)


def stage_run(damping, size, shape=second_order):
    time = np.linspace(0.6e-6, 1.195e-6, 60001)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    # a periodic disturbance that the comparison with the period before removes
    background = 0.6 + 0.02 * np.sin(2 * np.pi * time / PERIOD) + 0.01 * np.exp(-((time % PERIOD) / 5e-9))
    common = background + size * shape(time, damping, 2 * np.pi * 40e6)
    step = (time >= STEP).astype(float)
    return time, common, step, clock


def test_overshoot_and_margin_of_a_known_loop():
    # damping 0.5 overshoots by 16.3 % and belongs to a 51.8 degree phase margin
    time, common, step, clock = stage_run(0.5, 0.03)
    percent, peak = cm_step.overshoot(time, common, step, clock)
    assert percent == pytest.approx(16.30, abs=0.1)
    assert peak == pytest.approx(0.03 * 1.163, rel=1e-3)
    assert cm_step.margin(percent) == pytest.approx(51.83, abs=0.1)


def test_pulse_of_an_integrating_loop():
    # undershoot over peak of a damped sine with damping 0.4 is exp(-0.4 pi / sqrt(0.84)), 25.4 %
    time, common, step, clock = stage_run(0.4, 0.02, pulse)
    percent, _ = cm_step.overshoot(time, common, step, clock)
    assert percent == pytest.approx(25.38, abs=0.2)
    assert cm_step.margin(percent) == pytest.approx(43.12, abs=0.3)


def test_a_downward_step_gives_the_same_overshoot():
    time, common, step, clock = stage_run(0.5, -0.03)
    percent, peak = cm_step.overshoot(time, common, step, clock)
    assert percent == pytest.approx(16.30, abs=0.1)
    assert peak == pytest.approx(0.03 * 1.163, rel=1e-3)


def test_no_overshoot_is_the_critically_damped_bound():
    time, common, step, clock = stage_run(0.999, 0.03)
    percent, _ = cm_step.overshoot(time, common, step, clock)
    assert percent == pytest.approx(0, abs=0.01)
    assert cm_step.margin(0) == pytest.approx(76.35, abs=0.05)


def slow_decay(time, damping, natural):
    """A pulse that has not come back by the end of the run."""
    t = np.clip(time - STEP, 0, None)
    return np.exp(-t / 40e-9) - np.exp(-t / 2e-9)


def test_a_response_still_moving_at_the_end_fails():
    time, common, step, clock = stage_run(0.5, 0.02, slow_decay)
    with pytest.raises(MeasureError):
        cm_step.overshoot(time, common, step, clock)


def test_unstable_or_flat_responses_fail():
    with pytest.raises(MeasureError):
        cm_step.margin(120)
    time, common, step, clock = stage_run(0.5, 0.0)
    with pytest.raises(MeasureError):
        cm_step.overshoot(time, common, step, clock)


def test_a_missing_step_or_clock_fails():
    time, common, step, clock = stage_run(0.5, 0.03)
    with pytest.raises(MeasureError):
        cm_step.overshoot(time, common, np.zeros_like(step), clock)
    with pytest.raises(MeasureError):
        cm_step.overshoot(time, common, step, np.zeros_like(clock))


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        cm_step.figures()
    (tmp_path / "cm_step.txt").write_text("time v(outp) v(outn) v(clk) v(step)\n0 0.6 0.6 0 zero\n1e-9 0.6 0.6 0 0\n")
    with pytest.raises(MeasureError):
        cm_step.figures()
