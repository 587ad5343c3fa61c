import numpy as np
import pytest

from measure import benches
from measure.waveform import MeasureError

UNIT = 77e-15


def write_run(folder, parasitic="3.5e-14"):
    frequency = np.logspace(4, 10, 121)
    lines = ["frequency onoise_spectrum"] + [f"{f:.6e} 1e-8" for f in frequency]
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")
    (folder / "unit_cap.txt").write_text(f"frequency unit_cap\n1e6 {UNIT}\n2e6 {UNIT}\n")
    if parasitic is not None:
        (folder / "summing_parasitic.txt").write_text(f"frequency summing_parasitic\n1e6 {parasitic}\n2e6 {parasitic}\n")


def test_sampled_term_uses_the_measured_parasitic(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    write_run(tmp_path)
    found = benches.noise(None)
    # 2 kT (12 + 3 units + 35 fF) / (12 units)^2 at 85 C
    expected = np.sqrt(2 * 1.380649e-23 * 358.15 * (15 * UNIT + 35e-15) / (12 * UNIT) ** 2)
    assert found["sampled_noise_uv"] == pytest.approx(expected * 1e6, rel=1e-6)
    assert found["summing_parasitic_ff"] == pytest.approx(35)
    # the output noise of 1e-8 V/rt(Hz) from 10 kHz to 10 GHz, over a gain of 4
    assert found["amplify_noise_uv"] == pytest.approx(1e-8 * np.sqrt(1e10 - 1e4) / 4 * 1e6, rel=1e-3)


def test_parasitic_moves_the_sampled_term(tmp_path, monkeypatch):
    small = benches.noise_figures(1e-9, UNIT, 85, 0)
    large = benches.noise_figures(1e-9, UNIT, 85, 0.2e-12)
    assert large["sampled_noise_uv"] / small["sampled_noise_uv"] == pytest.approx(
        np.sqrt((15 * UNIT + 0.2e-12) / (15 * UNIT)), rel=1e-6)


@pytest.mark.parametrize("parasitic", [None, "nan", "garbled", "-1e-14", "2e-12"])
def test_missing_or_wrong_parasitic_fails(tmp_path, monkeypatch, parasitic):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    write_run(tmp_path, parasitic)
    with pytest.raises(MeasureError):
        benches.noise(None)
