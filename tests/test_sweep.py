"""Density sweep and its parser."""

import math
import shutil
from pathlib import Path

import pytest

from plisk import kit, sweep
from plisk.sweep import SweepError

CASES = Path(__file__).parent / "cases" / "sweep"


def copy_with(tmp_path, name, old, new):
    """Copy a committed case with one line changed."""
    text = (CASES / name).read_text()
    assert text.count(old) == 1
    target = tmp_path / name
    target.write_text(text.replace(old, new))
    return target


def line_of(name, prefix):
    return next(line for line in (CASES / name).read_text().splitlines() if line.startswith(prefix))


# Committed runs

def test_committed_runs_parse():
    for corner in ("typ", "slow"):
        result = sweep.parse(CASES / f"{corner}.txt", corner)
        count = sum(len(points) for points in result.points.values())
        print(f"{corner}: {count} points, {len(result.steering)} steering points")
        assert count == sum(top + 1 for top in sweep.TOP.values())
        assert len(result.steering) == len(sweep.CANDIDATES)


def test_corner_must_match():
    with pytest.raises(SweepError, match="first line"):
        sweep.parse(CASES / "typ.txt", "slow")


# Gate lengths

@pytest.mark.parametrize("position, length", [("pair", 0.13), ("quad", 0.13), ("clock", 0.13), ("tail", 0.3)])
def test_each_position_has_its_own_length(position, length):
    card = sweep.device_lines("dut", position, "slow", sweep.GRID[16])[0]
    print(card)
    assert f" l={length:g}u " in card


def test_committed_tail_is_swept_at_its_own_length():
    for corner in ("typ", "slow"):
        lines = (CASES / f"{corner}.txt").read_text().splitlines()
        assert "length tail 0.3" in lines
        assert "length pair 0.13" in lines


def test_tail_at_the_pair_length_fails(tmp_path):
    path = copy_with(tmp_path, "slow.txt", "length tail 0.3\n", "length tail 0.13\n")
    with pytest.raises(SweepError, match="tail was swept at L = 0.13 um, not 0.3 um"):
        sweep.parse(path, "slow")


def test_missing_length_fails(tmp_path):
    path = copy_with(tmp_path, "typ.txt", "length tail 0.3\n", "")
    with pytest.raises(SweepError, match="no gate length for tail"):
        sweep.parse(path, "typ")


# Broken runs

def test_missing_file_fails(tmp_path):
    with pytest.raises(SweepError, match="no sweep results"):
        sweep.parse(tmp_path / "slow.txt", "slow")


def test_garbled_line_fails():
    with pytest.raises(SweepError, match="unparsed line"):
        sweep.parse(CASES / "slow_garbled.txt", "slow")


def test_nan_fails():
    with pytest.raises(SweepError, match="nan"):
        sweep.parse(CASES / "slow_nan.txt", "slow")


def test_missing_point_fails(tmp_path):
    line = line_of("slow.txt", "cgg clock 3 ")
    path = copy_with(tmp_path, "slow.txt", line + "\n", "")
    with pytest.raises(SweepError, match="clock point 3 is missing"):
        sweep.parse(path, "slow")


def test_missing_steering_fails(tmp_path):
    line = line_of("slow.txt", "steer 12 ")
    path = copy_with(tmp_path, "slow.txt", line + "\n", "")
    with pytest.raises(SweepError, match="steering point 12 is missing"):
        sweep.parse(path, "slow")


def test_run_without_end_fails(tmp_path):
    path = copy_with(tmp_path, "typ.txt", "\nend\n", "\n")
    with pytest.raises(SweepError, match="no end line"):
        sweep.parse(path, "typ")


def test_repeated_line_fails(tmp_path):
    line = line_of("typ.txt", "cgg tail 7 ")
    path = copy_with(tmp_path, "typ.txt", line + "\n", line + "\n" + line + "\n")
    with pytest.raises(SweepError, match="repeated"):
        sweep.parse(path, "typ")


# Limits of the parser

@pytest.mark.parametrize("offset, holds", [(0.0009, True), (0.0011, False)])
def test_drain_level_limit(tmp_path, offset, holds):
    line = line_of("slow.txt", "point tail 10 ")
    fields = line.split()
    fields[4] = f"{float(fields[4]) + offset:.6f}"
    path = copy_with(tmp_path, "slow.txt", line, " ".join(fields))
    if holds:
        sweep.parse(path, "slow")
    else:
        with pytest.raises(SweepError, match="drain at"):
            sweep.parse(path, "slow")


@pytest.mark.parametrize("scale, holds", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_current_limit(tmp_path, scale, holds):
    line = line_of("slow.txt", "point pair 16 ")
    fields = line.split()
    fields[7] = f"{sweep.GRID[16] * 1e-3 * scale:.6e}"
    path = copy_with(tmp_path, "slow.txt", line, " ".join(fields))
    if holds:
        sweep.parse(path, "slow")
    else:
        with pytest.raises(SweepError, match="carries"):
            sweep.parse(path, "slow")


# fT against a hand calculation and a second measurement

@pytest.fixture(scope="module")
def typ_run(tmp_path_factory):
    try:
        kit.pdk_root()
    except kit.KitError as error:
        pytest.fail(str(error))
    root = tmp_path_factory.mktemp("sweep")
    return root, sweep.run(corners=("typ",), root=root)["typ"]


def test_ft_matches_hand_calculation(typ_run):
    root, result = typ_run
    n = 20
    point = result.at("pair", sweep.GRID[n])

    # Compute fT from the raw lines of the run
    lines = (root / "typ" / "results.txt").read_text().splitlines()
    gm = float(next(line for line in lines if line.startswith(f"point pair {n} ")).split()[8])
    cgg = float(next(line for line in lines if line.startswith(f"cgg pair {n} ")).split()[3])
    hand = gm / (2 * math.pi * cgg)
    print(f"pair at {sweep.GRID[n]:.3f} mA/um: gm {gm * 1e3:.4f} mS, Cgg {cgg * 1e15:.3f} fF, fT {hand / 1e9:.2f} GHz")
    assert point.ft == pytest.approx(hand, rel=1e-9)


def test_ft_matches_unity_current_gain(typ_run, tmp_path):
    root, result = typ_run
    density = sweep.GRID[20]
    point = result.at("pair", density)
    unity = sweep.unity_gain_frequency("typ", "pair", density, tmp_path)
    print(f"pair at {density:.3f} mA/um: gm / (2 pi Cgg) {point.ft / 1e9:.2f} GHz, |id/ig| = 1 at {unity / 1e9:.2f} GHz")
    assert unity == pytest.approx(point.ft, rel=0.2)


def test_unity_gain_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(SweepError, match="ngspice is not on PATH"):
        sweep.unity_gain_frequency("typ", "pair", sweep.GRID[20], tmp_path)
