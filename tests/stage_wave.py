"""Synthetic stage waveforms with the stage's timing, built from straight segments."""

import numpy as np

VDD = 1.2
HALF = 100e-9
FIRST_EDGE = 300e-9
EDGE = 100e-12
KICK = 1e-3


class Wave:
    """Waveforms on the union of their breakpoints, so that linear interpolation gives them exactly."""

    def __init__(self):
        self.points = {}

    def add(self, name, times, values):
        self.points.setdefault(name, ([], []))
        self.points[name][0].extend(times)
        self.points[name][1].extend(values)

    def build(self, stop):
        grid = np.unique(np.concatenate([[0.0, stop]] + [times for times, _ in self.points.values()]))
        grid = grid[grid <= stop]
        wave = {"time": grid}
        for name, (times, values) in self.points.items():
            order = np.argsort(times, kind="stable")
            wave[name] = np.interp(grid, np.array(times)[order], np.array(values)[order])
        return wave


def held(wave, name, levels, starts, rise=EDGE):
    """A line that moves to levels[i] over rise from starts[i] on."""
    times, values = [0.0], [levels[0]]
    for level, start in zip(levels, starts):
        times += [start, start + rise]
        values += [values[-1], level]
    wave.add(name, times, values)


def edge_times(first, count, gaps=None):
    """{k: time of clock edge k} for edges first to first + count, with gaps[k] of extra time before edge k."""
    gaps = gaps or {}
    return {k: FIRST_EDGE + k * HALF + sum(gap for index, gap in gaps.items() if index <= k)
            for k in range(first, first + count + 1)}


def phase_fall(edges, k, b_delay, fall):
    """Start of the early phase's fall at edge k: it crosses mid-rail 0.3 ns after the edge."""
    return edges[k] + 0.3e-9 - fall / 2 + (b_delay if k % 2 else 0.0)


def reads(first, count, gaps=None, b_delay=0.0, fall=EDGE):
    """Read instants of the samples: 0.2 ns before the next edge's phase drops below 95 % of the supply."""
    edges = edge_times(first, count, gaps)
    return [phase_fall(edges, k + 1, b_delay, fall) + 0.05 * fall - 0.2e-9 for k in range(first, first + count)]


def stage(codes, residues, inputs=None, first=0, gaps=None, b_delay=0.0, duty_error=0.0, late_codes=None,
          wrong_tags=(), captures=None, common=None, fall=EDGE):
    """Samples first, first + 1, ... of the given codes, residues (V differential), inputs and output common-mode
    offsets. Sample k (channel a when k is even) is taken 0.3 ns after clock edge k at FIRST_EDGE + k HALF, plus
    any gaps and, for channel b, b_delay. The residue moves by KICK as the next edge's phase falls, so a read at
    its mid-rail crossing is off by KICK / 2."""
    count = len(codes)
    inputs = list(inputs) if inputs is not None else [0.0] * count
    common = list(common) if common is not None else [0.0] * count
    late_codes = late_codes or {}
    numbers = range(first, first + count + 1)
    edges = edge_times(first, count, gaps)
    wave = Wave()

    # clock: falls at channel a's edges, rises at b's
    clock_times, clock_values = [0.0], [0.0 if first % 2 else VDD]
    for k in numbers:
        edge = edges[k] + (duty_error if k % 2 else 0.0)
        clock_times += [edge - EDGE / 2, edge + EDGE / 2]
        clock_values += [clock_values[-1], VDD - clock_values[-1]]
    wave.add("v(clk)", clock_times, clock_values)

    # early phases: high from 3 ns after the previous edge, falling 0.25 ns after their own
    for name, parity in (("v(xdut.f1e)", 0), ("v(xdut.f2e)", 1)):
        times, values = [0.0], [0.0]
        for k in numbers:
            if k % 2 != parity:
                continue
            up = edges[k - 1] + 3e-9 if k - 1 in edges else edges[k] - HALF + 3e-9
            down = phase_fall(edges, k, b_delay, fall)
            times += [up, up + EDGE, down, down + fall]
            values += [0.0, VDD, VDD, 0.0]
        wave.add(name, times, values)

    # decisions and tag of the amplifying channel, from 1.5 ns after its edge
    starts = [edges[k] + 1.5e-9 for k in numbers[:-1]]
    for bit in range(6):
        levels = [VDD if code > bit else 0.0 for code in codes]
        times, values = [0.0], [0.0]
        for index, (level, start) in enumerate(zip(levels, starts)):
            times += [start, start + EDGE]
            values += [values[-1], level]
            k = first + index
            if k in late_codes:
                late = VDD if late_codes[k] > bit else 0.0
                times += [start + 20e-9, start + 20e-9 + EDGE]
                values += [level, late]
        wave.add(f"v(d{bit})", times, values)
    tags = [(VDD if k % 2 else 0.0) if k not in wrong_tags else (0.0 if k % 2 else VDD) for k in numbers[:-1]]
    held(wave, "v(phase)", tags, starts)

    # capture: rises 8 ns after each edge, falls 22 ns later
    times, values = [0.0], [0.0]
    for k in numbers[:-1]:
        for rise in (captures or {}).get(k, [8e-9]):
            times += [edges[k] + rise, edges[k] + rise + EDGE, edges[k] + rise + 22e-9, edges[k] + rise + 22e-9 + EDGE]
            values += [0.0, VDD, VDD, 0.0]
    wave.add("v(capture)", times, values)

    # residue: settles 2.8 to 7.8 ns after the edge, kicked by the next edge
    times, values, means = [0.0], [0.0], [0.6]
    for index, (residue, offset) in enumerate(zip(residues, common)):
        k = first + index
        settle, kick = edges[k] + 2.8e-9, phase_fall(edges, k + 1, b_delay, fall)
        times += [settle, settle + 5e-9, kick, kick + fall]
        values += [values[-1], residue, residue, residue + KICK]
        means += [means[-1], 0.6 + offset, 0.6 + offset, 0.6 + offset]
    wave.add("v(outp)", times, list(np.array(means) + np.array(values) / 2))
    wave.add("v(outn)", times, list(np.array(means) - np.array(values) / 2))
    wave.add("v(vcm)", [0.0], [0.6])

    # input: each level held over its sampling instant, changed 50 ns after it
    changes = [edges[k] + 0.3e-9 - 50e-9 for k in numbers[:-1]]
    held(wave, "v(inp_source)", [0.6 + value / 2 for value in inputs], changes, rise=1e-9)
    held(wave, "v(inn_source)", [0.6 - value / 2 for value in inputs], changes, rise=1e-9)
    wave.add("v(vdd)", [0.0, 50e-9, 60e-9], [0.0, 0.0, VDD])

    return wave.build(edges[first + count] + 10e-9)


def write(wave, path, names=None):
    """The waveform as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = names or list(wave)
    lines = [" ".join(names)] + [" ".join(f"{wave[name][row]:.15e}" for name in names) for row in range(wave["time"].size)]
    path.write_text("\n".join(lines) + "\n")
