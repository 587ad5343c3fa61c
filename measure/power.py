"""Average power that the bench's sources deliver at the stage's pins."""

from .waveform import mean_over


def delivered(time, pins, start, stop):
    """Sum over (voltage, current) pairs of -v*i averaged over [start, stop]. ngspice's source current is positive
    into the source's plus terminal, so a source that feeds the stage shows a negative current."""
    return sum(-mean_over(time, voltage * current, start, stop) for voltage, current in pins)
