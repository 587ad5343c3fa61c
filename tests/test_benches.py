from pathlib import Path

import numpy as np
import pytest

import stage_wave
from measure import benches
from measure.waveform import MeasureError
from stage_wave import VDD

CASES = Path(__file__).parent / "cases"
THRESHOLDS = [-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125]


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder for the post scripts, into which a test writes the deck's waveform."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def coded(inputs, errors=None):
    """Codes and residues of an ideal stage for the given inputs, with reconstruction errors added."""
    errors = np.zeros(len(inputs)) if errors is None else np.asarray(errors)
    codes = [sum(value > threshold for threshold in THRESHOLDS) for value in inputs]
    residues = [4 * (value - (code - 3) * 0.125 + error) for value, code, error in zip(inputs, codes, errors)]
    return codes, residues


# settle

def settle_wave(changes=None, code_changes=None, common=None):
    """Channel b's start-up sample, then the deck's samples 0 to 27 with the codes that it expects, and output
    common-mode offsets from VCM."""
    code_changes = code_changes or {}
    common = common or {}
    sequence = {9: 6, 10: 0, 12: 0, 14: 6, 15: 0, 17: 0, 18: 6, 19: 4, 21: 4, 24: 0, 27: 0}
    residues = {k: 0.01 * k - 0.1 for k in range(-1, 28)}
    residues.update({10: -0.48, 12: -0.48, 15: -0.47, 17: -0.47, 24: -0.48, 27: -0.47, 19: -0.1, 21: -0.1})
    residues.update(changes or {})
    codes = [code_changes.get(k, sequence.get(k, 3)) for k in range(-1, 28)]
    return stage_wave.stage(codes, [residues[k] for k in range(-1, 28)], first=-1, gaps={25: 100e-9, 28: 100e-9},
                            common=[common.get(k, 0.0) for k in range(-1, 28)])


def test_settle_known_answer(run):
    stage_wave.write(settle_wave({24: -0.48 + 0.3e-3, 27: -0.47 - 0.1e-3, 12: -0.48 - 0.4e-3, 17: -0.47 + 0.2e-3,
                                  19: -0.1 + 0.8e-3}), run / "settle.txt")
    figures = benches.settle(VDD)
    assert figures["residue_delta_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["memory_mv"] == pytest.approx(0.1, abs=1e-3)
    assert figures["overload_error_mv"] == pytest.approx(0.2, abs=1e-3)


def test_settle_picks_the_worst_in_both_orders(run):
    stage_wave.write(settle_wave({24: -0.48 + 0.1e-3, 27: -0.47 - 0.3e-3, 12: -0.48 - 0.2e-3,
                                  17: -0.47 + 0.6e-3, 19: -0.1 - 0.4e-3}), run / "settle.txt")
    figures = benches.settle(VDD)
    assert figures["residue_delta_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["memory_mv"] == pytest.approx(0.15, abs=1e-3)
    assert figures["overload_error_mv"] == pytest.approx(0.1, abs=1e-3)


def test_settle_common_mode_after_the_overload(run):
    stage_wave.write(settle_wave(common={18: 30e-3, 19: -4e-3, 20: 12e-3, 21: 7e-3}), run / "settle.txt")
    assert benches.settle(VDD)["cm_error_after_overload_mv"] == pytest.approx(4.0, abs=1e-3)
    stage_wave.write(settle_wave(common={18: -30e-3, 19: 6e-3, 20: -2e-3}), run / "settle.txt")
    assert benches.settle(VDD)["cm_error_after_overload_mv"] == pytest.approx(6.0, abs=1e-3)


def test_settle_fails_without_vcm(run):
    wave = settle_wave()
    stage_wave.write(wave, run / "settle.txt", [name for name in wave if name != "v(vcm)"])
    with pytest.raises(MeasureError):
        benches.settle(VDD)


def test_settle_fails_when_the_sequence_went_wrong(run):
    stage_wave.write(settle_wave(code_changes={14: 5}), run / "settle.txt")
    with pytest.raises(MeasureError):
        benches.settle(VDD)


def test_settle_fails_on_a_short_or_missing_run(run):
    with pytest.raises(MeasureError):
        benches.settle(VDD)
    stage_wave.write(stage_wave.stage([3] * 20, [0.0] * 20, first=-1), run / "settle.txt")
    with pytest.raises(MeasureError):
        benches.settle(VDD)


# sequence

SEQUENCE = [0.495, -0.495, -0.495, 0.495, 0.6, 0.1, -0.6, -0.2, -0.3853, 0.1679, -0.0393, -0.1554, -0.1741, 0.3486,
            0.4862, -0.3872, 0.1833, -0.242, 0.5604, 0.5038, 0.163, 0.3033, 0.0182, 0.3911]


def sequence_wave(errors):
    inputs = [0.0] * 9 + SEQUENCE
    codes, residues = coded(inputs, [0.0] * 9 + errors)
    return stage_wave.stage(codes, residues, inputs, first=-1)


def test_sequence_leaves_out_overloads(run):
    # 0.6 mV on an in-range sample, 5 mV on an overload
    errors = [0.0] * 24
    errors[5], errors[6] = 0.6e-3, 5e-3
    stage_wave.write(sequence_wave(errors), run / "sequence.txt")
    figures = benches.sequence(VDD)
    assert figures["in_range"] == 20
    assert figures["error_mv"] == pytest.approx(0.6 * 19 / 20, abs=1e-6)
    assert figures["bubbles"] == 0


def test_sequence_needs_its_samples(run):
    with pytest.raises(MeasureError):
        benches.sequence(VDD)
    codes, residues = coded([0.0] * 30)
    stage_wave.write(stage_wave.stage(codes, residues, [0.0] * 30, first=-1), run / "sequence.txt")
    with pytest.raises(MeasureError):
        benches.sequence(VDD)


# startup

def test_startup_reads_the_common_mode_at_the_last_read(run):
    for last in (-8e-3, 8e-3):
        wave = stage_wave.stage([3] * 6, [0.2] * 6, common=[0.05, 0.03, 0.02, 0.015, 0.01, last])
        stage_wave.write(wave, run / "startup.txt", ["time", "v(outp)", "v(outn)", "v(vcm)", "v(vdd)", "v(xdut.f1e)",
                                                    "v(xdut.f2e)"])
        figures = benches.startup(VDD)
        assert figures["cm_error_mv"] == pytest.approx(8.0, abs=1e-6)
        assert figures["read_at_us"] == pytest.approx(stage_wave.reads(0, 6)[-1] * 1e6, abs=1e-9)


def test_startup_fails_without_a_read(run):
    wave = stage_wave.stage([3] * 6, [0.2] * 6)
    wave["v(xdut.f1e)"][:] = wave["v(xdut.f2e)"][:] = 0.0
    stage_wave.write(wave, run / "startup.txt")
    with pytest.raises(MeasureError):
        benches.startup(VDD)


# gain match

LEVELS = [-0.04] * 13 + [0.04] * 4 + [-0.04] * 4 + [0.04] * 4


def gain_match_wave(levels, gains=(4.0, 4.02), memory=0.05, codes=None):
    """Samples -1 to 23, where sample k's residue carries memory times its predecessor's input."""
    previous = [levels[0]] + levels[:-1]
    residues = [gains[k % 2] * value + memory * before for k, value, before in zip(range(-1, 24), levels, previous)]
    return stage_wave.stage(codes or [3] * len(levels), residues, levels, first=-1)


def test_gain_match_fits_samples_with_a_steady_predecessor(run):
    stage_wave.write(gain_match_wave(LEVELS), run / "gain_match.txt")
    figures = benches.gain_match(VDD)
    assert figures["gain_a"] == pytest.approx(4.05, abs=1e-6)
    assert figures["gain_b"] == pytest.approx(4.07, abs=1e-6)
    assert figures["mismatch_pct"] == pytest.approx(0.02 / 4.06 * 100, abs=1e-5)


def test_gain_match_in_the_other_order(run):
    stage_wave.write(gain_match_wave(LEVELS, gains=(4.02, 4.0), memory=-0.05), run / "gain_match.txt")
    figures = benches.gain_match(VDD)
    assert figures["gain_a"] == pytest.approx(3.97, abs=1e-6)
    assert figures["gain_b"] == pytest.approx(3.95, abs=1e-6)
    assert figures["mismatch_pct"] == pytest.approx(0.02 / 3.96 * 100, abs=1e-5)


def test_gain_match_fails_without_steady_samples(run):
    alternating = [-0.04 if k % 2 else 0.04 for k in range(25)]
    stage_wave.write(gain_match_wave(alternating), run / "gain_match.txt")
    with pytest.raises(MeasureError):
        benches.gain_match(VDD)


def test_gain_match_fails_across_codes(run):
    stage_wave.write(gain_match_wave(LEVELS, codes=[3] * 20 + [4] * 5), run / "gain_match.txt")
    with pytest.raises(MeasureError):
        benches.gain_match(VDD)


def test_gain_match_fails_on_a_short_run(run):
    stage_wave.write(gain_match_wave(LEVELS[:17]), run / "gain_match.txt")
    with pytest.raises(MeasureError):
        benches.gain_match(VDD)


# power

def power_wave(**currents):
    time = np.linspace(0, 2e-6, 201)
    wave = {"time": time}
    for pin, volts in (("vdd", 1.2), ("vrefp", 0.7875), ("vrefn", 0.4125), ("vcm", 0.6), ("ibias", 0.3)):
        wave[f"v({pin})"] = np.full_like(time, volts)
        wave[f"i({pin})"] = np.full_like(time, currents.get(pin, 0.0))
    return wave


def test_power_counts_the_bias_sink_once():
    assert benches.stage_power(power_wave(), 1e-6, 2e-6) == pytest.approx(0.3 * 10e-6, rel=1e-9)


def test_power_of_every_pin():
    wave = power_wave(vdd=-0.4e-3, vrefp=-20e-6, vrefn=20e-6, vcm=-5e-6)
    expected = 1.2 * 0.4e-3 + 0.7875 * 20e-6 - 0.4125 * 20e-6 + 0.6 * 5e-6 + 0.3 * 10e-6
    assert benches.stage_power(wave, 1e-6, 2e-6) == pytest.approx(expected, rel=1e-9)


def test_power_needs_every_pin():
    wave = power_wave()
    del wave["i(vcm)"]
    with pytest.raises(MeasureError):
        benches.stage_power(wave, 1e-6, 2e-6)


# thresholds

@pytest.mark.parametrize("name", ["print_table.txt", "thresholds.txt"])
def test_thresholds_known_answer(run, name):
    (run / "thresholds.txt").write_text((CASES / name).read_text())
    figures = benches.thresholds(VDD)
    if name == "print_table.txt":
        assert figures["worst_error_mv"] == pytest.approx(50.0)
        assert figures["worst_comparator"] == 5
    else:
        assert figures["worst_error_mv"] == pytest.approx(7.5)
        assert figures["worst_comparator"] == 1
        assert figures["error_p312_mv"] == pytest.approx(-2.5)


@pytest.mark.parametrize("name", ["thresholds_undecided.txt", "thresholds_outside.txt", "print_table_gap.txt",
                                  "no_such_file.txt"])
def test_thresholds_not_found_fail(run, name):
    if (CASES / name).is_file():
        (run / "thresholds.txt").write_text((CASES / name).read_text())
    with pytest.raises(MeasureError):
        benches.thresholds(VDD)
