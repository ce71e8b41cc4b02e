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


# Steering loads

def test_deck_loads_every_steering_drain(tmp_path):
    deck = sweep.write_deck("slow", tmp_path).read_text().splitlines()
    vdd = kit.CORNERS["slow"]["vdd"]
    assert f"Vdd_steer steer_vdd 0 dc {vdd:.6f}" in deck
    for n in sweep.CANDIDATES:
        resistance = 0.3 * vdd / (sweep.GRID[n] * 1e-3)
        for side in ("a", "b"):
            fields = next(line for line in deck if line.startswith(f"R_steer_{n}_{side} ")).split()
            assert fields[1:3] == ["steer_vdd", f"steer_{n}_r{side}"]
            assert float(fields[3]) == pytest.approx(resistance, rel=1e-6)
            meter = next(line for line in deck if line.startswith(f"Vd{side}_steer_{n} ")).split()
            assert meter[1:3] == [f"steer_{n}_r{side}", f"steer_{n}_d{side}"]
    print(f"{len(sweep.CANDIDATES)} steering pairs, each drain loaded from VDD")


def test_load_follows_k():
    assert sweep.steering_load("typ", 16, 0.25) == pytest.approx(0.25 * 1.2 / 2e-5)
    assert sweep.steering_load("typ", 16) == pytest.approx(0.3 * 1.2 / 2e-5)


def test_held_drains_fail(tmp_path):
    # Drains pinned at the common mode, as a sweep without loads would leave them
    line = line_of("slow.txt", "steer 16 ")
    fields = line.split()
    middle = kit.CORNERS["slow"]["vdd"] * (1 - 0.3 / 2)
    fields[4:6] = [f"{middle:.6f}", f"{middle:.6f}"]
    path = copy_with(tmp_path, "slow.txt", line, " ".join(fields))
    with pytest.raises(SweepError, match="steering point 16 has its on drain at 0.9180 V"):
        sweep.parse(path, "slow")


@pytest.mark.parametrize("side, offset, holds", [
    (5, 0.0009, True), (5, 0.0011, False), (4, -0.0009, True), (4, -0.0011, False),
])
def test_steering_drain_limit(tmp_path, side, offset, holds):
    line = line_of("slow.txt", "steer 20 ")
    fields = line.split()
    fields[side] = f"{float(fields[side]) + offset:.6f}"
    path = copy_with(tmp_path, "slow.txt", line, " ".join(fields))
    if holds:
        sweep.parse(path, "slow")
    else:
        with pytest.raises(SweepError, match=f"steering point 20 has its {'off' if side == 5 else 'on'} drain"):
            sweep.parse(path, "slow")


def test_missing_swing_fails(tmp_path):
    path = copy_with(tmp_path, "slow.txt", "swing 0.3\n", "")
    with pytest.raises(SweepError, match="no swing line"):
        sweep.parse(path, "slow")


def test_other_k_fails():
    with pytest.raises(SweepError, match="sized for k = 0.3, not 0.33"):
        sweep.parse(CASES / "slow.txt", "slow", fraction=0.33)


def test_loads_cost_steering(tmp_path):
    # At 0.028 mA/um a pair passes 95% with its drains held at the common mode and fails it
    # with loads, because the off half's drain rises to VDD
    n, corner = 18, "slow"
    vdd = kit.CORNERS[corner]["vdd"]
    middle = vdd - sweep.swing(corner) / 2
    tail = sweep.GRID[n] * 1e-3
    card = sweep.device_card("pair")
    sweep.write_spiceinit(tmp_path)
    lines = sweep.header_lines(corner) + [f"Vdd_steer steer_vdd 0 dc {vdd:.6f}"]
    lines += sweep.steering_lines(n, corner)
    lines += [
        f"Xheld_on held_da ga held_s 0 {card}",
        f"Xheld_off held_db gb held_s 0 {card}",
        f"Vga ga 0 dc {vdd:.6f}",
        f"Vgb gb 0 dc {vdd - sweep.STEER_INPUT:.6f}",
        f"Vda held_da 0 dc {middle:.6f}",
        f"Vdb held_db 0 dc {middle:.6f}",
        f"I_held held_s 0 dc {tail:.6e}",
        ".control", "op",
        f"echo \"$&i(vda_steer_{n}) $&i(vda)\" > shares.txt",
        ".endc", ".end", "",
    ]
    deck = tmp_path / "steer.cir"
    deck.write_text("\n".join(lines))
    sweep.finish(sweep.ngspice(deck), deck)
    loaded, held = (float(text) for text in (tmp_path / "shares.txt").read_text().split())
    loaded, held = loaded / tail, -held / tail
    print(f"pair at {sweep.GRID[n]:.4f} mA/um, slow: {held:.2%} with held drains, {loaded:.2%} with loads")
    assert held >= 0.95 > loaded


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
