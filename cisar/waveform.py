# ------------------------------------------------------------------
# waveform.py  reader for ngspice wrdata tables
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np


class RecordError(Exception):
    """A waveform or result file that can't be used."""


def read_table(path, columns):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns the named columns as arrays. Every line must carry every
    field, so a record cut short by a killed run fails here.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")

    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")
    if not path.read_text().endswith("\n"):
        raise RecordError(f"{path}: record ends inside a line, so it was cut short")

    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path}: columns missing from the header: {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(
                f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}: line {number} holds a field that is not a number")

    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two samples")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")

    result = {"time": time}
    for name in columns:
        result[name] = table[:, header.index(name)]
    return result


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, interpolated linearly."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, instant):
    """Signal at the given instants, interpolated linearly."""
    return np.interp(instant, time, signal)


def print_figures(figures):
    """Print each figure as 'name = value', the form the sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
