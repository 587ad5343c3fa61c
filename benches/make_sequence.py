"""Writes benches/sequence_input.spice, the input of the sequence bench: python3 benches/make_sequence.py"""

from pathlib import Path

import numpy as np

SEED = 2026
FULL_SCALE = 0.495
OVERLOAD = 0.6
# full-scale steps between the channels, then overloads of each sign followed by in-range samples
FIXED = [FULL_SCALE, -FULL_SCALE, -FULL_SCALE, FULL_SCALE, OVERLOAD, 0.1, -OVERLOAD, -0.2]
RANDOM_COUNT = 16


def levels():
    generator = np.random.default_rng(SEED)
    return FIXED + [round(float(value), 4) for value in generator.uniform(-OVERLOAD, OVERLOAD, RANDOM_COUNT)]


def level(sign, value):
    side = sign * value / 2
    return f"{{vcm_level{'+' if side >= 0 else '-'}{abs(side):.5f}}}"


def pwl(sign, values):
    """Points of one side's source: each level starts 1 ns after the previous one's hold ends."""
    points = ["0 {vcm_level}"]
    previous = "{vcm_level}"
    for index, value in enumerate(values):
        change = f"t_first{index - 1:+d}*period/2"
        points.append(f"{{{change}}} {previous} {{{change}+1n}} {level(sign, value)}")
        previous = level(sign, value)
    return points


def main():
    values = levels()
    lines = [f"* Differential input levels of the sequence bench, written by benches/make_sequence.py (seed {SEED}).",
             "* Level k is held over sampling instant k and changes 50 ns after it; the first one after the",
             "* start-up samples, which see 0 V.",
             "* " + " ".join(f"{value:+.4f}" for value in values)]
    for name, node, sign in (("vinp", "inp_source", 1), ("vinn", "inn_source", -1)):
        points = pwl(sign, values)
        lines.append(f"{name} {node} 0 pwl({points[0]}")
        lines += [f"+ {point}" for point in points[1:]]
        lines.append("+ )")
    Path(__file__).with_name("sequence_input.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
