"""Post scripts of the stage's benches: python3 -m measure BENCH reads the run folder and prints name = value."""

import os
import sys

from . import benches
from .waveform import MeasureError


def main(argv):
    if len(argv) != 2 or argv[1] not in benches.POSTS:
        print(f"usage: python3 -m measure {{{','.join(benches.POSTS)}}}", file=sys.stderr)
        return 2
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    try:
        figures = benches.POSTS[argv[1]](vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main(sys.argv))
