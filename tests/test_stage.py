import numpy as np
import pytest

import stage_wave
from measure import stage
from measure.benches import measured, sampling_skew
from measure.waveform import MeasureError
from stage_wave import VDD


def test_code_counts_a_thermometer():
    assert stage.code_of([1.2, 1.2, 1.2, 0, 0, 0], VDD) == (3, False)
    assert stage.code_of([1.2] * 6, VDD) == (6, False)
    assert stage.code_of([0] * 6, VDD) == (0, False)


def test_code_reports_a_bubble():
    assert stage.code_of([1.2, 0, 1.2, 0, 0, 0], VDD) == (2, True)


def test_undecided_bit_fails():
    with pytest.raises(MeasureError):
        stage.code_of([1.2, 0.6, 0, 0, 0, 0], VDD)


def test_reconstruction_weights_code_and_residue():
    high = stage.Sample("a", 0.0, 5, -0.2, False)
    assert high.reconstructed == pytest.approx(2 * 0.125 - 0.05)
    low = stage.Sample("b", 0.0, 1, 0.2, False)
    assert low.reconstructed == pytest.approx(-2 * 0.125 + 0.05)


# reads

def test_samples_are_read_in_turn_with_code_and_residue():
    found = stage.samples(stage_wave.stage([4, 2, 6], [0.1, -0.3, 0.2]), VDD)
    assert [one.channel for one in found] == ["a", "b", "a"]
    assert [one.code for one in found] == [4, 2, 6]
    assert [one.residue for one in found] == pytest.approx([0.1, -0.3, 0.2], abs=1e-9)


def test_residue_is_read_before_the_edge_kicks_it():
    # the kick is 1 mV, so a read at the mid-rail crossing is 0.5 mV off
    found = stage.samples(stage_wave.stage([4, 2, 6], [0.1, -0.3, 0.2]), VDD)
    assert [one.read for one in found] == pytest.approx(stage_wave.reads(0, 3), abs=1e-13)
    assert [one.residue for one in found] == pytest.approx([0.1, -0.3, 0.2], abs=1e-6)


def test_read_leads_the_start_of_a_slow_edge():
    # a 1 ns fall crosses 95 % of the supply 50 ps after it starts and mid-rail 500 ps after
    wave = stage_wave.stage([4, 2, 6], [0.1, -0.3, 0.2], fall=1e-9, b_delay=30e-12)
    found = stage.samples(wave, VDD)
    assert [one.read for one in found] == pytest.approx(stage_wave.reads(0, 3, fall=1e-9, b_delay=30e-12), abs=1e-13)
    assert [one.residue for one in found] == pytest.approx([0.1, -0.3, 0.2], abs=1e-6)


def test_read_uses_the_given_supply():
    wave = stage_wave.stage([4, 2, 6], [0.1, -0.3, 0.2])
    with pytest.raises(MeasureError):
        stage.read_instants(wave, 1.32)


def test_a_phase_short_of_the_supply_fails():
    wave = stage_wave.stage([4, 2, 6], [0.1, -0.3, 0.2])
    wave["v(xdut.f2e)"] = np.minimum(wave["v(xdut.f2e)"], 0.9 * VDD)
    with pytest.raises(MeasureError):
        stage.samples(wave, VDD)


def test_sampling_instants_stay_at_mid_rail():
    opened = stage.sampling_instants(stage_wave.stage([4, 2, 6], [0.1, -0.3, 0.2], b_delay=30e-12), VDD)
    assert opened["a"] == pytest.approx([300.3e-9, 500.3e-9], abs=1e-13)
    assert opened["b"] == pytest.approx([400.33e-9, 600.33e-9], abs=1e-13)


def test_a_read_before_any_sampling_is_left_out():
    found = stage.samples(stage_wave.stage([5, 4, 2, 6], [0.05, 0.1, -0.3, 0.2], first=-1), VDD)
    assert [one.channel for one in found] == ["b", "a", "b", "a"]
    assert [one.code for one in found] == [5, 4, 2, 6]


def test_sample_count_must_match():
    found = stage.samples(stage_wave.stage([4, 2, 6], [0.1, -0.3, 0.2]), VDD)
    assert len(measured(found, 0.0, 3)) == 3
    with pytest.raises(MeasureError):
        measured(found, 0.0, 4)


def test_missing_phase_fails():
    wave = stage_wave.stage([4, 2, 6], [0.1, -0.3, 0.2])
    del wave["v(xdut.f1e)"]
    with pytest.raises(MeasureError):
        stage.samples(wave, VDD)


# sampled input

def test_sampled_input_is_the_source_at_each_sampling_instant():
    wave = stage_wave.stage([4, 2, 6, 1], [0.1, -0.3, 0.2, 0.0], inputs=[0.07, -0.21, 0.33, -0.4], first=-1)
    found = stage.samples(wave, VDD)
    assert stage.sampled_input(wave, VDD, found) == pytest.approx([0.07, -0.21, 0.33, -0.4], abs=1e-12)


def test_sampled_input_needs_the_source():
    wave = stage_wave.stage([4, 2, 6], [0.1, -0.3, 0.2], inputs=[0.07, -0.21, 0.33])
    found = stage.samples(wave, VDD)
    del wave["v(inn_source)"]
    with pytest.raises(MeasureError):
        stage.sampled_input(wave, VDD, found)


# capture edge

def tagged(**options):
    wave = stage_wave.stage([4, 2, 6, 3], [0.1, -0.3, 0.2, 0.0], **options)
    return stage.tagged_at_capture(wave, VDD, stage.samples(wave, VDD))


def test_capture_sees_what_the_read_sees():
    assert tagged() == 0


def test_code_changed_after_the_capture_rise_is_counted():
    # the code changes 20 ns into the amplify phase, between the capture's rise and fall
    assert tagged(late_codes={1: 5}) == 1
    assert tagged(late_codes={0: 2, 3: 0}) == 2


def test_wrong_tag_is_counted():
    assert tagged(wrong_tags=(2,)) == 1
    assert tagged(wrong_tags=(1,), late_codes={1: 5}) == 1


@pytest.mark.parametrize("captures", [{2: []}, {1: [8e-9, 40e-9]}, {0: [], 1: [], 2: [], 3: []}])
def test_capture_must_rise_once_in_each_amplify_window(captures):
    with pytest.raises(MeasureError):
        tagged(captures=captures)


def test_capture_before_the_sampling_instant_fails():
    with pytest.raises(MeasureError):
        tagged(captures={3: [-2e-9]})


# skew between the channels

def skew(**options):
    return sampling_skew(stage_wave.stage([3] * 8, [0.0] * 8, **options), VDD)


def test_skew_of_matched_channels_is_zero():
    assert skew() == pytest.approx(0.0, abs=1e-15)


def test_late_channel_b_shows_as_positive_skew():
    assert skew(b_delay=15e-12) == pytest.approx(15e-12, abs=1e-15)
    assert skew(b_delay=-15e-12) == pytest.approx(-15e-12, abs=1e-15)


def test_clock_duty_error_is_not_the_stage_skew():
    assert skew(duty_error=40e-12, b_delay=40e-12) == pytest.approx(0.0, abs=1e-15)
    assert skew(duty_error=15e-12) == pytest.approx(-15e-12, abs=1e-15)


def test_skew_needs_pairs_of_instants():
    with pytest.raises(MeasureError):
        sampling_skew(stage_wave.stage([3] * 3, [0.0] * 3), VDD)
