"""Draws the datasheet's plots from a signoff run's bench folders: python3 doc/plots.py [RUN_FOLDER].

RUN_FOLDER defaults to build/signoff/mdac/spec. The PNG files are generated; rerun this after a sign-off run."""

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import benches, fit, stage  # noqa: E402
from measure.waveform import read  # noqa: E402

HERE = Path(__file__).parent


def samples_of(folder, name, start, count):
    wave = read(folder / name)
    vdd = float(wave["v(vdd)"].max())
    found = benches.measured(stage.samples(wave, vdd), start, count)
    return wave, vdd, found


def ramp_error(runs):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in ("typical", "slow", "slow_cold", "fast"):
        folder = runs / "ramp" / corner
        if not (folder / "ramp.txt").exists():
            raise SystemExit(f"no ramp waveform at {folder}")
        wave, vdd, found = samples_of(folder, "ramp.txt", 1.15e-6, 64)
        applied = stage.sampled_input(wave, vdd, found)
        error = np.array([one.reconstructed for one in found]) - applied
        axis.plot(applied * 1e3, (error - error.mean()) * 1e3, ".-", label=corner, markersize=3, linewidth=0.8)
    axis.axhline(1.5, color="grey", linewidth=0.8)
    axis.axhline(-1.5, color="grey", linewidth=0.8)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("reconstruction error (mV)")
    axis.set_title("Ramp, mean offset removed (schematic)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "ramp_error.png")


def convert_fit(runs):
    folder = runs / "convert" / "typical"
    wave, vdd, found = samples_of(folder, "convert.txt", 1.15e-6, 32)
    values = np.array([one.reconstructed for one in found])
    _, _, _, deviations = fit.sine_fit(values, benches.CONVERT_CYCLES)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    index = np.arange(values.size)
    colours = ["tab:blue" if one.channel == "a" else "tab:orange" for one in found]
    top.scatter(index, values * 1e3, c=colours, s=10)
    top.set_ylabel("reconstructed (mV)")
    top.set_title("-1 dBFS, 4.69 MHz, typical, schematic (blue a, orange b)", fontsize=9)
    bottom.bar(index, deviations * 1e3, color=colours)
    bottom.set_ylabel("from sine fit (mV)")
    bottom.set_xlabel("sample")
    figure.tight_layout()
    figure.savefig(HERE / "convert_fit.png")


def main(argv):
    runs = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/mdac/spec")
    if not runs.is_dir():
        print(f"no run folder {runs}", file=sys.stderr)
        return 1
    ramp_error(runs)
    convert_fit(runs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
