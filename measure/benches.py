"""What each bench prints, from the waveforms that its deck wrote."""

import numpy as np

import os
from pathlib import Path

from . import cm_step, fit, mismatch, noise as noise_terms, power, stage, thresholds as comparator
from .waveform import MeasureError, at, column, crossings, from_run

FULL_SCALE = 1.0
CONVERT_CYCLES = 15 / 32
IBIAS = 10e-6


def supply(wave, vdd):
    """The corner's supply: given by the caller, else the highest level that the deck's vdd reached."""
    return vdd if vdd is not None else float(column(wave, "v(vdd)").max())


def measured(found, start, count):
    """The samples read after start, which must be exactly count."""
    chosen = [one for one in found if one.read > start]
    if len(chosen) != count:
        raise MeasureError(f"{len(chosen)} samples were read after {start * 1e6:.3g} us, not {count}")
    return chosen


def stage_power(wave, start, stop):
    """What vdd, the references, vcm and ibias deliver to the stage, in W."""
    time = column(wave, "time")
    pins = [(column(wave, f"v({pin})"), column(wave, f"i({pin})")) for pin in ("vdd", "vrefp", "vrefn", "vcm")]
    pins.append((column(wave, "v(ibias)"), np.full_like(time, -IBIAS)))
    return power.delivered(time, pins, start, stop)


def ramp(vdd):
    wave = from_run("ramp.txt")
    vdd = supply(wave, vdd)
    chosen = measured(stage.samples(wave, vdd), 1.15e-6, 64)
    applied = stage.sampled_input(wave, vdd, chosen)
    reconstructed = [one.reconstructed for one in chosen]
    return {
        "error_mv": fit.ramp_error(reconstructed, applied) * 1e3,
        "offset_mv": float(np.mean(np.array(reconstructed) - applied)) * 1e3,
        "bubbles": sum(one.bubble for one in chosen),
    }


def sampling_skew(wave, vdd):
    """Mean over the run of the time from channel a's sampling instant to channel b's next one, less the clock's
    own half period between the falling and the next rising edge at the clock pin."""
    time = column(wave, "time")
    opened = stage.sampling_instants(wave, vdd)
    clock = column(wave, "v(clk)")
    falls, rises = crossings(time, clock, vdd / 2, "fall"), crossings(time, clock, vdd / 2, "rise")
    skews = []
    for a_instant in opened["a"]:
        fall = falls[falls < a_instant]
        later_b = opened["b"][opened["b"] > a_instant]
        later_rise = rises[rises > a_instant]
        if fall.size and later_b.size and later_rise.size:
            skews.append((later_b[0] - a_instant) - (later_rise[0] - fall[-1]))
    if len(skews) < 4:
        raise MeasureError(f"only {len(skews)} pairs of sampling instants were found")
    return float(np.mean(skews))


def convert(vdd):
    wave = from_run("convert.txt")
    vdd = supply(wave, vdd)
    chosen = measured(stage.samples(wave, vdd), 1.15e-6, 32)
    reconstructed = [one.reconstructed for one in chosen]
    amplitude, _, _, deviations = fit.sine_fit(reconstructed, CONVERT_CYCLES)
    stop = column(wave, "time")[-1]
    return {
        "fit_error_mv": float(np.max(np.abs(deviations))) * 1e3,
        "fit_amplitude_mv": amplitude * 1e3,
        "power_mw": stage_power(wave, stop - 1e-6, stop) * 1e3,
        "skew_ps": sampling_skew(wave, vdd) * 1e12,
        "bubbles": sum(one.bubble for one in chosen),
        "capture_mismatches": stage.tagged_at_capture(wave, vdd, chosen),
    }


def sequence(vdd):
    """Reconstruction error of the in-range samples of a sequence that also holds overloads, mean offset removed."""
    wave = from_run("sequence.txt")
    vdd = supply(wave, vdd)
    chosen = measured(stage.samples(wave, vdd), 1.15e-6, 24)
    applied = stage.sampled_input(wave, vdd, chosen)
    inside = np.abs(applied) <= FULL_SCALE / 2
    if inside.sum() < 4:
        raise MeasureError(f"only {inside.sum()} of the samples lie inside full scale")
    reconstructed = np.array([one.reconstructed for one in chosen])
    return {
        "error_mv": fit.ramp_error(reconstructed[inside], applied[inside]) * 1e3,
        "in_range": int(inside.sum()),
        "bubbles": sum(one.bubble for one in chosen),
    }


# settle: sample numbers of the deck's sequence
SETTLE_CODES = {9: 6, 10: 0, 12: 0, 14: 6, 15: 0, 17: 0, 18: 6, 24: 0, 27: 0}


def settle(vdd):
    wave = from_run("settle.txt")
    vdd = supply(wave, vdd)
    found = stage.samples(wave, vdd)
    # the deck numbers its samples from channel a's first one; channel b samples once before it, from start-up
    first = next((index for index, one in enumerate(found) if one.channel == "a"), None)
    if first is None:
        raise MeasureError("channel a was never read")
    found = found[first:]
    if len(found) < 28:
        raise MeasureError(f"{len(found)} samples were read, the sequence has 28")
    wrong = {index: found[index].code for index, code in SETTLE_CODES.items() if found[index].code != code}
    if wrong:
        raise MeasureError(f"the sequence went wrong: codes {wrong} at these samples")
    residue = [one.residue for one in found]
    time = column(wave, "time")
    common = (column(wave, "v(outp)") + column(wave, "v(outn)")) / 2 - column(wave, "v(vcm)")
    return {
        "residue_delta_mv": max(abs(residue[24] - residue[10]), abs(residue[27] - residue[15])) * 1e3,
        "memory_mv": max(abs(residue[10] - residue[12]), abs(residue[15] - residue[17])) / stage.GAIN * 1e3,
        "overload_error_mv": abs(residue[19] - residue[21]) / stage.GAIN * 1e3,
        # sample 19 follows the overload sample in the other channel
        "cm_error_after_overload_mv": abs(float(at(time, common, found[19].read)[0])) * 1e3,
    }


def startup(vdd):
    wave = from_run("startup.txt")
    vdd = supply(wave, vdd)
    time = column(wave, "time")
    reads = [instant for instant, _ in stage.read_instants(wave, vdd)]
    if not reads:
        raise MeasureError("the residue was never read")
    last = reads[-1]
    common = (column(wave, "v(outp)") + column(wave, "v(outn)")) / 2 - column(wave, "v(vcm)")
    return {"cm_error_mv": abs(float(at(time, common, last)[0])) * 1e3, "read_at_us": last * 1e6}


# gain_match: levels held for four samples each, so that both channels have the same history
GAIN_MATCH_SAMPLES = 16
SAME_INPUT = 1e-3


def gain_match(vdd):
    """Each channel's residue gain, fitted only over samples whose predecessor (the other channel's previous
    sample) had the same input. Memory between the channels then adds the same residue to both channels' fits."""
    wave = from_run("gain_match.txt")
    vdd = supply(wave, vdd)
    found = stage.samples(wave, vdd)
    applied = stage.sampled_input(wave, vdd, found)
    first = len(found) - len(measured(found, 1.15e-6, GAIN_MATCH_SAMPLES))
    if first == 0:
        raise MeasureError("the first measured sample has no predecessor")
    steady = [(one, value) for one, value, previous in zip(found[first:], applied[first:], applied[first - 1:])
              if abs(value - previous) < SAME_INPUT]

    if len({one.code for one, _ in steady}) != 1:
        raise MeasureError(f"the inputs span codes {sorted({one.code for one, _ in steady})}, not one segment")
    gains = {}
    for channel in ("a", "b"):
        picked = np.array([(one.residue, value) for one, value in steady if one.channel == channel])
        if len(picked) < 2 or np.ptp(picked[:, 1]) < 10 * SAME_INPUT:
            raise MeasureError(f"channel {channel} has no two distinct inputs with a steady predecessor")
        slope, _ = np.polyfit(picked[:, 1], picked[:, 0], 1)
        gains[channel] = float(slope)
    if min(gains.values()) <= 0:
        raise MeasureError(f"a channel's gain is not positive: {gains}")
    mean = (gains["a"] + gains["b"]) / 2
    return {"mismatch_pct": abs(gains["a"] - gains["b"]) / mean * 100, "gain_a": gains["a"], "gain_b": gains["b"]}


def noise(vdd):
    spectrum = from_run("noise.txt")
    frequency, density = column(spectrum, "frequency"), column(spectrum, "onoise_spectrum")
    output = noise_terms.integrate(frequency, density ** 2, 1e4, 1e10)
    unit = float(column(from_run("unit_cap.txt", rows=1), "unit_cap")[0])
    parasitic = float(column(from_run("summing_parasitic.txt", rows=1), "summing_parasitic")[0])
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasureError("SIGNOFF_TEMP is not set, so the kT/C terms have no temperature")
    return noise_figures(output, unit, float(os.environ["SIGNOFF_TEMP"]), parasitic)


def noise_figures(output_variance, unit_cap, temperature_c, parasitic):
    """Input-referred figures: the amplify phase's output noise over the gain of 4 squared, this stage's sampled
    kT/C with the summing node's parasitic as the deck measured it, and the next stage's sampled kT/C over the
    same gain."""
    if not unit_cap > 0:
        raise MeasureError("the unit capacitor's value is missing")
    if not 0 <= parasitic < 12 * unit_cap:
        raise MeasureError(f"a summing-node parasitic of {parasitic * 1e15:.4g} fF is not believable")
    sampled = noise_terms.sampled_ktc(temperature_c, 12 * unit_cap, 3 * unit_cap, parasitic)
    amplify = output_variance / stage.GAIN ** 2
    next_stage = sampled / stage.GAIN ** 2
    total = sampled + amplify + next_stage
    return {"input_noise_uv": np.sqrt(total) * 1e6, "amplify_noise_uv": np.sqrt(amplify) * 1e6,
            "sampled_noise_uv": np.sqrt(sampled) * 1e6, "next_stage_noise_uv": np.sqrt(next_stage) * 1e6,
            "summing_parasitic_ff": parasitic * 1e15}


THRESHOLD_NAMES = ("m312", "m188", "m62", "p62", "p188", "p312")


def thresholds(vdd):
    table = from_run("thresholds.txt", table=True)
    found, ideal = column(table, "found"), column(table, "ideal")
    if found.size != 6 or ideal.size != 6:
        raise MeasureError(f"{found.size} thresholds were printed, not six")
    missing = [name for name, value in zip(THRESHOLD_NAMES, found) if not abs(value) <= 1]
    if missing:
        raise MeasureError(f"no threshold was found for {', '.join(missing)}: outside its window or undecided")
    worst, index = comparator.worst_error(found, ideal)
    figures = {f"error_{name}_mv": (value - target) * 1e3 for name, value, target in zip(THRESHOLD_NAMES, found, ideal)}
    return {"worst_error_mv": worst * 1e3, "worst_comparator": index, **figures}


def mismatch_array(vdd):
    return mismatch.figures(mismatch.read_residues(Path(os.environ.get("SIGNOFF_DIR", ".")) / "residues.txt"))


POSTS = {"convert": convert, "ramp": ramp, "sequence": sequence, "settle": settle, "startup": startup,
         "gain_match": gain_match, "noise": noise, "cm_step": cm_step.figures, "thresholds": thresholds,
         "mismatch_array": mismatch_array}
