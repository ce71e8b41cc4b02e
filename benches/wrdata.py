"""ngspice wrdata files and their crossings"""

import math
from pathlib import Path


class WrdataError(ValueError):
    pass


def read(path):
    """Vector names and columns of a wrdata file written with wr_vecnames and wr_singlescale.

    Every row must hold one finite number a name, and time, the first column, must increase.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise WrdataError(f"{path}: empty")

    # Take the header, then every row as finite numbers
    header, *rows = rows
    names = [name.lower() for name in header]
    if names[0] != "time":
        raise WrdataError(f"{path}: header {' '.join(header)!r} does not start with time")
    columns = [[] for _ in names]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise WrdataError(f"{path}: line {number} has {len(row)} values, not {len(names)}")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise WrdataError(f"{path}: line {number} does not parse: {' '.join(row)}") from None
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}: line {number} is not finite: {' '.join(row)}")
        for column, value in zip(columns, values):
            column.append(value)

    # Require time to move forward
    times = columns[0]
    if len(times) < 2:
        raise WrdataError(f"{path}: {len(times)} points")
    for number, (before, after) in enumerate(zip(times, times[1:]), start=3):
        if after <= before:
            raise WrdataError(f"{path}: time does not increase at line {number}")
    return names, columns


def crossings(times, signal, level=0.0):
    """(time, rising) of every crossing of level, interpolated between points."""
    found = []
    for index in range(len(times) - 1):
        low, high = signal[index], signal[index + 1]
        if (low < level) == (high < level):
            continue
        fraction = (level - low) / (high - low)
        found.append((times[index] + fraction * (times[index + 1] - times[index]), high >= level))
    return found
