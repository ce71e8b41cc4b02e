#!/usr/bin/env python3
"""Divider test waveforms"""

import math
from pathlib import Path

HERE = Path(__file__).parent
VDD = 1.2
CLOCKS_GHZ = (1, 2, 3, 4, 5, 6, 8, 10, 12)

# Points of the self-oscillation files: coarse up to the window, then every 20 ps to 25.25 ns
SOF_COARSE = [k * 0.5e-9 for k in range(39)]
SOF_FINE = [19.5e-9 + k * 20e-12 for k in range(288)]
SOF_TIMES = SOF_COARSE + SOF_FINE

# Input periods of a clocked file, on a grid of eight points a period
PERIODS = 16.25
GRID = 8


def write(name, header, rows):
    """Write rows as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = [" " + "  ".join(f"{label:<13}" for label in header)]
    lines += [" " + "  ".join(f"{value:.9g}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name} ({len(rows)} rows)", flush=True)


def shape(phase):
    """Ring of the latches, a rounded square wave from -1 to 1."""
    return math.tanh(3 * math.sin(phase)) / math.tanh(3)


def ring(name, ghz, swing_mv, decay_ns=None, from_ns=0, end=25.25e-9, cmos=False, header=None):
    """Self-oscillation file, Q swinging swing_mv at from_ns and decaying with decay_ns after it."""
    rows = []
    for time in [time for time in SOF_TIMES if time <= end + 1e-15]:
        amplitude = swing_mv / 1000
        if decay_ns:
            amplitude *= math.exp(-(time * 1e9 - from_ns) / decay_ns)
        wave = amplitude / 2 * shape(2 * math.pi * ghz * 1e9 * time + 0.3)
        if cmos:
            rows.append((time, VDD / 2 + wave, VDD))
        else:
            rows.append((time, VDD - 0.2 + wave, VDD - 0.2 - wave))
    write(name, header or (["time", "v(q2)", "v(vdd)"] if cmos else ["time", "v(q2)", "v(q2_n)"]), rows)


def trapezoid(fraction, edge):
    """Square wave from -1 to 1 at a fraction of its period, rising from 0 to edge and falling from 1/2."""
    if fraction < edge:
        return -1 + 2 * fraction / edge
    if fraction < 0.5:
        return 1.0
    if fraction < 0.5 + edge:
        return 1 - 2 * (fraction - 0.5) / edge
    return -1.0


def clocked(name, ghz, toggle=2, swing_mv=300, clock=1.0, shift=0.0, stop=None, grid=GRID, periods=PERIODS,
            cmos=False, level=1.0):
    """Clocked file, times in input periods.

    Q toggles every toggle / 2 periods from 7/8 (None holds it), the toggle nearest 12 moves by shift
    and none starts after stop. The clock runs at clock times the listed rate (0 holds it). Every edge
    takes 1/8 of a period.
    """
    period = 1e-9 / ghz

    # Place the edges of Q
    edges = []
    moment = 7 / 8
    while toggle is not None and moment < periods and (stop is None or moment < stop):
        edges.append(moment)
        moment += toggle / 2
    if shift:
        nearest = min(range(len(edges)), key=lambda index: abs(edges[index] - 12))
        edges[nearest] += shift

    rows = []
    for point in range(round(periods * grid) + 1):
        time = point / grid
        beat = trapezoid((time * clock) % 1, 1 / 8) if clock else 0.0
        state = -1 + sum(2 * (-1) ** index * min(max(8 * (time - edge), 0), 1) for index, edge in enumerate(edges))
        if cmos:
            rows.append((time * period, VDD / 2 * (1 + beat), VDD / 2 * (1 + level * state), VDD))
        else:
            half = swing_mv / 2000
            rows.append((time * period, VDD - 0.15 + 0.15 * beat, VDD - 0.15 - 0.15 * beat,
                         VDD - half + half * state, VDD - half - half * state))
    header = ["time", "v(ck)", "v(q2)", "v(vdd)"] if cmos else ["time", "v(ck)", "v(ck_n)", "v(q2)", "v(q2_n)"]
    write(name, header, rows)


def main():
    # Self-oscillation of the CML divider
    ring("sof_steady.txt", 1.37, 300)
    ring("sof_fast.txt", 3.9, 300)
    ring("sof_decayed.txt", 4.2, 300, decay_ns=2.5)
    ring("sof_fading.txt", 1.37, 220, decay_ns=6.34, from_ns=20)
    ring("sof_growing.txt", 1.37, 100, decay_ns=-6.34, from_ns=20)
    ring("sof_under.txt", 1.37, 148)
    ring("sof_over.txt", 1.37, 152)
    ring("sof_flat.txt", 1.37, 0)
    ring("sof_one_period.txt", 0.3, 300)
    ring("sof_short.txt", 1.37, 300, end=22e-9)
    ring("sof_header.txt", 1.37, 300, header=["time", "v(q1)", "v(q1_n)"])

    # Garble one line of a steady ring, and leave one file empty
    lines = (HERE / "sof_steady.txt").read_text().splitlines()
    lines[300] = lines[300].replace("e-", "x-", 1)
    assert "x-" in lines[300]
    (HERE / "sof_garbled.txt").write_text("\n".join(lines) + "\n")
    print("wrote sof_garbled.txt (line 301 garbled)", flush=True)
    (HERE / "sof_empty.txt").write_text("")
    print("wrote sof_empty.txt (empty)", flush=True)

    # Clocked CML divider
    for ghz in CLOCKS_GHZ:
        clocked(f"divides_{ghz}ghz.txt", ghz)
    for ghz in (1, 5, 6):
        clocked(f"swing240_{ghz}ghz.txt", ghz, swing_mv=240)
    clocked("swing260_5ghz.txt", 5, swing_mv=260)
    clocked("input_rate_5ghz.txt", 5, toggle=1)
    clocked("quarter_5ghz.txt", 5, toggle=4)
    clocked("no_clock_5ghz.txt", 5, clock=0)
    for percent in (8, 12):
        clocked(f"shift{percent}_5ghz.txt", 5, shift=percent / 100, grid=16)
    clocked("stops_5ghz.txt", 5, stop=14.9)
    for percent in (1, 3):
        clocked(f"clock{100 + percent}_5ghz.txt", 5, clock=1 + percent / 100, grid=16)
    for ghz in (10, 12):
        clocked(f"stuck_{ghz}ghz.txt", ghz, toggle=None)
    clocked("short_6ghz.txt", 6, periods=12.25)

    # Kit divider, rail to rail
    ring("cmos_sof_ring.txt", 0.9, 1200, cmos=True)
    for ghz in CLOCKS_GHZ:
        clocked(f"cmos_divides_{ghz}ghz.txt", ghz, cmos=True)
    clocked("cmos_weak_4ghz.txt", 4, cmos=True, level=0.79)
    clocked("cmos_strong_4ghz.txt", 4, cmos=True, level=0.81)


if __name__ == "__main__":
    main()
