import numpy as np
import pytest

from measure import stage
from measure.benches import measured
from measure.waveform import MeasureError

VDD = 1.2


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


def synthetic(codes, residues):
    """Channel a samples as f1e falls at 50 ns, then the phases alternate every 100 ns. Each sample is read as the
    other channel's early phase falls 100 ns later, with its decision and residue held around the read."""
    time = np.arange(0, (len(codes) + 1) * 100e-9, 0.1e-9)
    slot = (time // 100e-9).astype(int)
    early = time % 100e-9 < 50e-9
    wave = {"time": time}
    wave["v(xdut.f1e)"] = np.where(early & (slot % 2 == 0), VDD, 0.0)
    wave["v(xdut.f2e)"] = np.where(early & (slot % 2 == 1), VDD, 0.0)
    index = np.clip(((time - 75e-9) // 100e-9).astype(int), 0, len(codes) - 1)
    held = np.array(codes)[index]
    for bit in range(6):
        wave[f"v(d{bit})"] = np.where(held > bit, VDD, 0.0)
    wave["v(outp)"] = 0.6 + np.array(residues)[index] / 2
    wave["v(outn)"] = 0.6 - np.array(residues)[index] / 2
    return wave


def test_samples_are_read_in_turn_with_code_and_residue():
    found = stage.samples(synthetic([4, 2, 6], [0.1, -0.3, 0.2]), VDD)
    assert [one.channel for one in found] == ["a", "b", "a"]
    assert [one.code for one in found] == [4, 2, 6]
    assert [one.residue for one in found] == pytest.approx([0.1, -0.3, 0.2])


def test_a_read_before_any_sampling_is_left_out():
    wave = synthetic([4, 2, 6], [0.1, -0.3, 0.2])
    wave["v(xdut.f2e)"][:200] = VDD
    assert len(stage.samples(wave, VDD)) == 3


def test_sample_count_must_match():
    found = stage.samples(synthetic([4, 2, 6], [0.1, -0.3, 0.2]), VDD)
    assert len(measured(found, 0.0, 3)) == 3
    with pytest.raises(MeasureError):
        measured(found, 0.0, 4)
