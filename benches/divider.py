#!/usr/bin/env python3
"""Divider self-oscillation and highest clock"""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

import wrdata
from wrdata import WrdataError

# Input clocks of the deck in GHz, lowest first
CLOCKS_GHZ = (1, 2, 3, 4, 5, 6, 8, 10, 12)

# Input periods that the deck runs at each clock, and the last ones that are judged
PERIODS = 16
WINDOW = 8

# Self-oscillation window in s
SOF_START = 20e-9
SOF_STOP = 25e-9

# Least single-ended swing in mV, and in CMOS mode the least share of VDD
SOF_SWING_MV = 150
FMAX_SWING_MV = 250
CMOS_SWING = 0.8

# Largest error of one half period of Q against the input period, and of the clock's own rate
TOGGLE_TOLERANCE = 0.1
CLOCK_TOLERANCE = 0.02

# Points of the resampled window for the Fourier transform
FFT_POINTS = 512

HEADERS = {
    ("cml", "sof"): ["time", "v(q2)", "v(q2_n)"],
    ("cml", "clock"): ["time", "v(ck)", "v(ck_n)", "v(q2)", "v(q2_n)"],
    ("cmos", "sof"): ["time", "v(q2)", "v(vdd)"],
    ("cmos", "clock"): ["time", "v(ck)", "v(q2)", "v(vdd)"],
}


class DividerError(WrdataError):
    pass


def progress(message):
    print(f"divider: {message}", file=sys.stderr, flush=True)


def read(path, names):
    """Columns of a wrdata file keyed by name, its header the names that the deck writes."""
    header, columns = wrdata.read(path)
    if header != names:
        raise DividerError(f"{path}: header {' '.join(header)!r} is not {' '.join(names)!r}")
    return dict(zip(names, columns))


def crossings(times, signal, rising=None):
    """Times at which signal crosses zero, in one direction or both."""
    return [time for time, up in wrdata.crossings(times, signal) if rising is None or up == rising]


def within(times, values, start, end):
    """Values at the points from start to end."""
    return [value for time, value in zip(times, values) if start <= time <= end]


def swing_mv(times, values, start, end):
    """Peak to peak in mV from start to end."""
    inside = within(times, values, start, end)
    if not inside:
        raise DividerError(f"no point from {start:.6g} to {end:.6g} s")
    return 1000 * (max(inside) - min(inside))


class Waveform:
    """Q of latch 2, the signals whose zero crossings time Q and the clock, and the least swing that counts."""

    def __init__(self, columns, mode, least_mv):
        self.times = columns["time"]
        self.q = columns["v(q2)"]
        self.clock = None
        if mode == "cml":
            self.signal = [q - q_n for q, q_n in zip(self.q, columns["v(q2_n)"])]
            if "v(ck)" in columns:
                self.clock = [ck - ck_n for ck, ck_n in zip(columns["v(ck)"], columns["v(ck_n)"])]
            self.least_mv = least_mv
            return

        # Cross at half of VDD and ask for a share of it
        vdd = sum(columns["v(vdd)"]) / len(columns["v(vdd)"])
        if vdd <= 0:
            raise DividerError(f"VDD averages {vdd} V")
        self.signal = [q - vdd / 2 for q in self.q]
        if "v(ck)" in columns:
            self.clock = [ck - vdd / 2 for ck in columns["v(ck)"]]
        self.least_mv = 1000 * CMOS_SWING * vdd


def peak_ghz(times, signal, start, end):
    """Frequency of the largest peak of a discrete Fourier transform of signal from start to end, in GHz."""
    # Resample evenly, take off the mean and apply a Hann window
    step = (end - start) / FFT_POINTS
    samples = []
    index = 0
    for point in range(FFT_POINTS):
        moment = start + (point + 0.5) * step
        while times[index + 1] < moment:
            index += 1
        fraction = (moment - times[index]) / (times[index + 1] - times[index])
        samples.append(signal[index] + fraction * (signal[index + 1] - signal[index]))
    mean = sum(samples) / len(samples)
    weights = [0.5 - 0.5 * math.cos(2 * math.pi * (point + 0.5) / FFT_POINTS) for point in range(FFT_POINTS)]
    samples = [(value - mean) * weight for value, weight in zip(samples, weights)]

    def magnitude(frequency):
        turn = cmath.exp(-2j * math.pi * frequency * step)
        total, phase = 0, 1
        for value in samples:
            total += value * phase
            phase *= turn
        return abs(total)

    # Scan from two bins up to a quarter of the sample rate, four points a bin
    span = end - start
    bin_width = 1 / span
    candidates = [bin_width * (2 + k / 4) for k in range(int((FFT_POINTS / 4 - 2) * 4))]
    best = max(candidates, key=magnitude)

    # Refine the peak by golden section within a bin either side
    low, high = best - bin_width / 4, best + bin_width / 4
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if magnitude(left) < magnitude(right):
            low = left
        else:
            high = right
    return (low + high) / 2 / 1e9


def self_oscillation(wave):
    """Figures of the self-oscillation window, with no frequency where the swing does not hold."""
    times, signal = wave.times, wave.signal
    if times[0] > SOF_START or times[-1] < SOF_STOP:
        raise DividerError(f"the run spans {times[0] * 1e9:.4g} to {times[-1] * 1e9:.4g} ns, "
                           f"not {SOF_START * 1e9:g} to {SOF_STOP * 1e9:g} ns")
    end = times[-1]
    found = {"sof_swing_mv": swing_mv(times, wave.q, SOF_START, end)}

    # Cut the window into whole periods of Q - Q_N
    rises = [time for time in crossings(times, signal, rising=True) if time >= SOF_START]
    if len(rises) < 3:
        if found["sof_swing_mv"] < wave.least_mv:
            progress(f"no oscillation: {len(rises)} rising crossings and {found['sof_swing_mv']:.1f} mV "
                     f"from {SOF_START * 1e9:g} ns")
            return found
        raise DividerError(f"fewer than two whole periods from {SOF_START * 1e9:g} ns ({max(len(rises) - 1, 0)}) "
                           f"while Q swings {found['sof_swing_mv']:.1f} mV")

    # Require the swing in every whole period
    periods = list(zip(rises, rises[1:]))
    least = min(swing_mv(times, wave.q, start, stop) for start, stop in periods)
    found["sof_least_swing_mv"] = least
    crossing_ghz = (len(rises) - 1) / (rises[-1] - rises[0]) / 1e9
    fft_ghz = peak_ghz(times, signal, SOF_START, end)
    if least < wave.least_mv:
        progress(f"no oscillation: the least of {len(periods)} periods swings {least:.1f} mV, under "
                 f"{wave.least_mv:.1f} mV, though its crossings read {crossing_ghz:.4g} GHz and its "
                 f"transform {fft_ghz:.4g} GHz")
        return found
    progress(f"self-oscillation at {crossing_ghz:.4g} GHz over {len(periods)} periods, least swing {least:.1f} mV")
    found["sof_ghz"] = crossing_ghz
    found["sof_fft_ghz"] = fft_ghz
    return found


def divides(wave, clock_ghz):
    """(swing in mV, input clock over the rate of Q or None, reason it fails or None) at one clock."""
    period = 1e-9 / clock_ghz
    times, signal = wave.times, wave.signal
    if times[-1] < PERIODS * period * (1 - 1e-6):
        raise DividerError(f"the run at {clock_ghz} GHz ends after {times[-1] / period:.3g} input periods, "
                           f"not {PERIODS}")
    end = times[-1]
    start = end - WINDOW * period
    swing = swing_mv(times, wave.q, start, end)

    # Take the rate of Q from its rising crossings, which a skew between its edges does not move
    toggles = [time for time in crossings(times, signal) if time >= start]
    rises = [time for time in crossings(times, signal, rising=True) if time >= start]
    ratio = None
    if len(rises) >= 2:
        ratio = (rises[-1] - rises[0]) / (len(rises) - 1) / period

    # Check that the clock reached the latches at its rate
    ticks = [time for time in crossings(times, wave.clock, rising=True) if time >= start]
    if len(ticks) < WINDOW - 1:
        return swing, ratio, f"the clock at the latches rises in {len(ticks)} of {WINDOW} periods"
    clock_rate = (len(ticks) - 1) / (ticks[-1] - ticks[0]) / 1e9
    if abs(clock_rate / clock_ghz - 1) > CLOCK_TOLERANCE:
        return swing, ratio, f"the clock at the latches runs at {clock_rate:.4g} GHz"

    # Ask for one toggle of Q in every input period
    if len(toggles) < WINDOW - 1:
        return swing, ratio, f"Q toggles in {len(toggles)} of {WINDOW} input periods"
    gaps = [after - before for before, after in zip(toggles, toggles[1:])]
    gaps += [toggles[0] - start, end - toggles[-1]]
    worst = max(gaps[:-2], key=lambda gap: abs(gap / period - 1))
    if abs(worst / period - 1) > TOGGLE_TOLERANCE:
        return swing, ratio, f"Q holds for {worst / period:.3g} input periods between toggles"
    if max(gaps[-2:]) > (1 + TOGGLE_TOLERANCE) * period:
        return swing, ratio, "Q stops toggling at an end of the window"
    if swing < wave.least_mv:
        return swing, ratio, f"Q swings {swing:.1f} mV, under {wave.least_mv:.1f} mV"
    return swing, ratio, None


def measure(folder, mode):
    """Every figure of a run folder as (name, value or None), in print order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DividerError(f"{folder}: no such folder")

    # Self-oscillation
    progress(f"reading {folder / 'divider_sof.txt'}")
    wave = Waveform(read(folder / "divider_sof.txt", HEADERS[mode, "sof"]), mode, SOF_SWING_MV)
    sof = self_oscillation(wave)
    figures = [(name, sof.get(name)) for name in ("sof_swing_mv", "sof_least_swing_mv", "sof_ghz", "sof_fft_ghz")]

    # Search upward and stop at the first clock that fails, which the CML deck also runs last
    passing = None
    for clock_ghz in CLOCKS_GHZ:
        path = folder / f"divider_{clock_ghz}ghz.txt"
        wave = Waveform(read(path, HEADERS[mode, "clock"]), mode, FMAX_SWING_MV)
        swing, ratio, reason = divides(wave, clock_ghz)
        shown = "no rate" if ratio is None else f"divides by {ratio:.3f}"
        progress(f"at {clock_ghz} GHz Q swings {swing:.1f} mV and {shown}: {reason or 'passes'}")
        figures.append((f"fmax_swing_{clock_ghz}ghz_mv", swing))
        figures.append((f"fmax_ratio_{clock_ghz}ghz", ratio))
        if reason is not None:
            figures.append(("fmax_ghz", passing))
            return figures
        passing = clock_ghz

    # Report no clock where the last one still passes
    progress(f"every clock up to {CLOCKS_GHZ[-1]} GHz passes")
    figures.append(("fmax_ghz", None))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the self-oscillation and highest-clock figures of a divider "
                                                 "from the wrdata files of its bench.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cmos", action="store_true", help="rail-to-rail levels, Q judged at half of VDD")
    args = parser.parse_args(argv)

    # Find the run folder
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("divider: SIGNOFF_DIR is not set and no folder is given", file=sys.stderr)
        return 2

    # Print nothing when a file is missing or unreadable, and a name with no number for a figure the run lacks
    try:
        figures = measure(folder, "cmos" if args.cmos else "cml")
    except WrdataError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = " if value is None else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
