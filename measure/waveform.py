"""Reading ngspice's wrdata files and picking values off the waveforms."""

import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or a figure that can't be trusted: the bench must fail rather than print it."""


def read(path, rows=2):
    """{name: array} of a file written with wr_singlescale and wr_vecnames; 'time' or 'frequency' is the scale.
    It must hold at least the given number of rows."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise MeasureError(f"{path}: {len(lines) - 1} rows, fewer than {rows}")
    names = lines[0]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if table.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the {names[0]} column does not increase")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def read_table(path):
    """{name: array} of a table that ngspice's print command wrote: a line 'Index name ...', a rule, then rows."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    heads = [number for number, line in enumerate(lines) if line.split()[:1] == ["Index"]]
    if len(heads) != 1:
        raise MeasureError(f"{path}: {len(heads)} header lines, not one")
    names = lines[heads[0]].split()[1:]
    rows = []
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: unreadable row {line.strip()!r}") from None
        if len(values) != len(names) + 1 or values[0] != len(rows):
            raise MeasureError(f"{path}: row {line.strip()!r} does not follow the header")
        rows.append(values[1:])
    if not rows:
        raise MeasureError(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def from_run(name, table=False, rows=2):
    """The file that a deck wrote into its run folder ($SIGNOFF_DIR, else the current folder): a wrdata file of at
    least the given number of rows, or with table=True a print table."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    return read_table(path) if table else read(path, rows)


def column(wave, name):
    if name.lower() not in wave:
        raise MeasureError(f"the waveform has no {name}; it has {', '.join(sorted(wave))}")
    return wave[name.lower()]


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, interpolated between points."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def at(time, value, instants):
    """Values at the given instants, which must lie inside the run."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"an instant ({instants.min():.4g} to {instants.max():.4g} s) lies outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, value)


def mean_over(time, value, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([at(time, value, start), value[inside], at(time, value, stop)])
    return np.trapezoid(v, t) / (stop - start)
