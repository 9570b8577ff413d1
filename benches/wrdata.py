"""Reader of the waveform files that ngspice's wrdata writes with wr_singlescale and wr_vecnames: a line
of vector names, then one row of numbers for each time point."""

import math

import numpy as np


class WaveError(ValueError):
    pass


def finite_number(text, where):
    """The finite number that text spells; where names its place in messages."""
    try:
        value = float(text)
    except ValueError:
        raise WaveError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise WaveError(f"{where}: not finite: {text!r}")
    return value


def parse_wave(text, names, where):
    """Rows of the waveform in text, whose columns must be the vectors names in that order, with at least
    two rows of finite numbers and a first column (time) that rises; where names the file in messages."""
    lines = text.splitlines()
    if not lines or lines[0].split() != list(names):
        raise WaveError(f"{where}:1: expected the columns {' '.join(names)}")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveError(f"{where}:{line_number}: expected {len(names)} fields, got {len(fields)}")
        rows.append([finite_number(field, f"{where}:{line_number}") for field in fields])
    if len(rows) < 2:
        raise WaveError(f"{where}: fewer than two points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveError(f"{where}: time does not rise")
    return table
