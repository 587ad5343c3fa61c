"""Samples of the stage: code and residue at each read instant, and the input that they reconstruct."""

import dataclasses

import numpy as np

from .waveform import MeasureError, at, column, crossings

CODE_STEP = 0.125
GAIN = 4.0
BITS = ("d0", "d1", "d2", "d3", "d4", "d5")


@dataclasses.dataclass
class Sample:
    channel: str  # "a" or "b"
    read: float  # read instant, s
    code: int  # comparators tripped, 0 to 6
    residue: float  # V, differential
    bubble: bool  # the thermometer code had a gap

    @property
    def weight(self):
        return (self.code - 3) * CODE_STEP

    @property
    def reconstructed(self):
        return self.weight + self.residue / GAIN


def code_of(levels, vdd):
    """Comparators tripped in a thermometer word (d0 first), and whether it had a bubble. A mid-rail bit fails."""
    bits = []
    for level in levels:
        if 0.3 * vdd < level < 0.7 * vdd:
            raise MeasureError(f"a decision bit reads {level:.3f} V, neither low nor high at {vdd} V")
        bits.append(level >= 0.5 * vdd)
    count = sum(bits)
    return count, bits != [True] * count + [False] * (len(bits) - count)


def sampling_instants(wave, vdd):
    """{channel: times} at which the stage's top plates open: channel a as f1e falls, channel b as f2e falls."""
    time = column(wave, "time")
    return {"a": crossings(time, column(wave, "v(xdut.f1e)"), vdd / 2, "fall"),
            "b": crossings(time, column(wave, "v(xdut.f2e)"), vdd / 2, "fall")}


def read_instants(wave, vdd):
    """(time, channel) of each residue read. The load copy runs in antiphase, so it takes channel a's residue as the
    stage's f2e falls (the copy's own sampling instant) and channel b's as f1e falls."""
    opened = sampling_instants(wave, vdd)
    return sorted([(instant, "a") for instant in opened["b"]] + [(instant, "b") for instant in opened["a"]])


def samples(wave, vdd, start=0.0):
    """Every sample read after start, in order. A read before its channel has sampled anything is start-up and is
    left out, so the first sample is the first one that the stage took."""
    time = column(wave, "time")
    residue = column(wave, "v(outp)") - column(wave, "v(outn)")
    opened = sampling_instants(wave, vdd)
    found = []
    for instant, channel in read_instants(wave, vdd):
        if instant < start or not np.any(opened[channel] < instant - 50e-9):
            continue
        levels = [float(at(time, column(wave, f"v({bit})"), instant)[0]) for bit in BITS]
        code, bubble = code_of(levels, vdd)
        found.append(Sample(channel, instant, code, float(at(time, residue, instant)[0]), bubble))
    if not found:
        raise MeasureError(f"no residue was read after {start:.4g} s")
    channels = [one.channel for one in found]
    if any(first == second for first, second in zip(channels, channels[1:])):
        raise MeasureError("the channels were not read in turn")
    return found


def sampled_input(wave, vdd, found):
    """The source's differential input at the sampling instant of each sample: the latest top-plate opening of
    the sample's channel before its read."""
    time = column(wave, "time")
    source = column(wave, "v(inp_source)") - column(wave, "v(inn_source)")
    opened = sampling_instants(wave, vdd)
    values = []
    for one in found:
        before = opened[one.channel][opened[one.channel] < one.read - 50e-9]
        if not before.size:
            raise MeasureError(f"channel {one.channel} has no sampling instant before its read at {one.read:.4g} s")
        values.append(float(at(time, source, before[-1])[0]))
    return np.array(values)


def tagged_at_capture(wave, vdd, found):
    """Samples whose code and tag at the capture edge after their read differ from those at the read: the logic takes
    them at that edge. phase is high while channel b amplifies."""
    time = column(wave, "time")
    edges = crossings(time, column(wave, "v(capture)"), vdd / 2, "rise")
    wrong = 0
    for one in found:
        earlier = edges[edges < one.read]
        if not earlier.size:
            continue
        edge = earlier[-1]
        levels = [float(at(time, column(wave, f"v({bit})"), edge)[0]) for bit in BITS]
        code, _ = code_of(levels, vdd)
        tag = "b" if at(time, column(wave, "v(phase)"), edge)[0] > vdd / 2 else "a"
        wrong += code != one.code or tag != one.channel
    return wrong
