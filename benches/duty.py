#!/usr/bin/env python3
"""Duty cycle of a CMOS clock"""

import argparse
import os
import sys
from pathlib import Path

import wrdata
from wrdata import WrdataError


class DutyError(WrdataError):
    pass


def read(path):
    """Time, signal and supply columns of a wrdata file."""
    names, columns = wrdata.read(path)
    if len(names) != 3:
        raise DutyError(f"{path}: header {' '.join(names)!r} is not time, signal and supply")
    return columns


def area(times, signal, start, end):
    """Integral of the piecewise-linear signal from start to end."""
    def at(moment):
        index = max(i for i in range(len(times) - 1) if times[i] <= moment)
        fraction = (moment - times[index]) / (times[index + 1] - times[index])
        return signal[index] + fraction * (signal[index + 1] - signal[index])

    points = [(start, at(start))]
    points += [(time, value) for time, value in zip(times, signal) if start < time < end]
    points.append((end, at(end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def measure(times, signal, supply):
    """(duty from the 50% crossings, duty from the average) in %, over every whole period."""
    vdd = sum(supply) / len(supply)
    if vdd <= 0:
        raise DutyError(f"supply averages {vdd} V")
    edges = wrdata.crossings(times, signal, vdd / 2)
    if not edges:
        raise DutyError(f"the signal never crosses {vdd / 2:.4g} V")

    # Count whole periods from rising edge to rising edge
    rises = [time for time, rising in edges if rising]
    if len(rises) < 3:
        raise DutyError(f"fewer than two whole periods ({max(len(rises) - 1, 0)})")

    # Sum the high time of each period up to its one falling edge
    high = 0
    for start, end in zip(rises, rises[1:]):
        falls = [time for time, rising in edges if not rising and start < time < end]
        if len(falls) != 1:
            raise DutyError(f"{len(falls)} falling edges in the period from {start:.6g} s")
        high += falls[0] - start

    span = rises[-1] - rises[0]
    average = area(times, signal, rises[0], rises[-1]) / span
    return 100 * high / span, 100 * average / vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print duty_pct and duty_average_pct of a clock written by wrdata.")
    parser.add_argument("file", nargs="?", help="wrdata file (default: duty.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    # Find the file of this run
    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("duty: SIGNOFF_DIR is not set and no file is given", file=sys.stderr)
            return 2
        path = Path(folder) / "duty.txt"

    # Print no figure at all when the waveform has none
    try:
        duty, average = measure(*read(path))
    except WrdataError as error:
        print(f"duty: {error}", file=sys.stderr)
        return 1
    print(f"duty_pct = {duty:.4f}")
    print(f"duty_average_pct = {average:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
