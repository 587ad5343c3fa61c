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


READ_LEAD = 0.2e-9
EDGE_START = 0.95


def edge_start(time, value, fall, vdd):
    """Time at which a falling phase starts to fall: the last crossing of 95 % of the supply before its mid-rail
    crossing, within the same high pulse."""
    stop = np.searchsorted(time, fall) + 1
    rises = crossings(time[:stop], value[:stop], vdd / 2, "rise")
    begin = max(np.searchsorted(time, rises[-1]) - 1, 0) if rises.size else 0
    starts = crossings(time[begin:stop], value[begin:stop], EDGE_START * vdd, "fall")
    if not starts.size:
        raise MeasureError(f"the phase that falls through mid-rail at {fall:.4g} s was never above "
                           f"{EDGE_START * vdd:.3f} V before it")
    return float(starts[-1])


def read_instants(wave, vdd):
    """(time, channel) of each residue read, 0.2 ns before the load copy's sampling edge starts to fall. The copy
    runs on the inverted clock, so it takes channel a's residue on the clock edge where the stage's f2e falls and
    channel b's where f1e falls, and the stage's own edges stand for the copy's. Edges before the supply has
    reached 95 % of its level are start-up and are left out."""
    time = column(wave, "time")
    powered = np.nonzero(column(wave, "v(vdd)") >= EDGE_START * vdd)[0]
    if not powered.size:
        raise MeasureError(f"the supply never reached {EDGE_START * vdd:.3f} V")
    reads = []
    for phase, channel in (("v(xdut.f2e)", "a"), ("v(xdut.f1e)", "b")):
        value = column(wave, phase)
        for fall in crossings(time, value, vdd / 2, "fall"):
            if fall > time[powered[0]]:
                reads.append((edge_start(time, value, fall, vdd) - READ_LEAD, channel))
    return sorted(reads)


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


def sampling_instant(opened, one):
    """The sample's own sampling instant: the latest top-plate opening of its channel before its read."""
    before = opened[one.channel][opened[one.channel] < one.read - 50e-9]
    if not before.size:
        raise MeasureError(f"channel {one.channel} has no sampling instant before its read at {one.read:.4g} s")
    return float(before[-1])


def sampled_input(wave, vdd, found):
    """The source's differential input at each sample's sampling instant."""
    time = column(wave, "time")
    source = column(wave, "v(inp_source)") - column(wave, "v(inn_source)")
    opened = sampling_instants(wave, vdd)
    return np.array([float(at(time, source, sampling_instant(opened, one))[0]) for one in found])


def tagged_at_capture(wave, vdd, found):
    """Samples whose code and tag at the capture edge differ from those at the read: the logic takes them at that
    edge. Each sample's amplify window, from its sampling instant to its read, must hold exactly one capture rise.
    phase is high while channel b amplifies."""
    time = column(wave, "time")
    capture, phase = column(wave, "v(capture)"), column(wave, "v(phase)")
    edges = crossings(time, capture, vdd / 2, "rise")
    opened = sampling_instants(wave, vdd)
    wrong = 0
    for one in found:
        inside = edges[(edges > sampling_instant(opened, one)) & (edges < one.read)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} capture edges in the amplify window of channel {one.channel}'s "
                               f"sample read at {one.read:.4g} s, not one")
        levels = [float(at(time, column(wave, f"v({bit})"), inside[0])[0]) for bit in BITS]
        code, _ = code_of(levels, vdd)
        tag = "b" if at(time, phase, inside[0])[0] > vdd / 2 else "a"
        wrong += code != one.code or tag != one.channel
    return wrong
