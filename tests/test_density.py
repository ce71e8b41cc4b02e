"""Current density picker."""

import shutil
import tomllib
from pathlib import Path

import pytest

from plisk import density, kit
from plisk.density import PickError
from plisk.sweep import CANDIDATES, GRID, POSITIONS, TAIL_DRAIN, TOP, CornerSweep, Point, SweepError

CASES = Path(__file__).parent / "cases" / "sweep"
SWING = density.SWING
BUDGET = density.stack_budget()
STEP = 0.001


def point(j, gm_id=20.0, vgs=0.5, vth=0.45, cgg=1.5e-15):
    ids = j * 1e-3
    return Point(j, vgs, 0.4, 0.5, vth, ids, gm_id * ids, 1e-6, cgg)


def sweeps(changes=()):
    """Synthetic typ and slow sweeps that pass every rule, with fT rising with density."""
    result = {}
    for corner in ("typ", "slow"):
        points = {position: [point(GRID[n]) for n in range(TOP[position] + 1)] for position in POSITIONS}
        steering = {GRID[n]: 0.99 for n in CANDIDATES}
        result[corner] = CornerSweep(corner, points, steering)

    # Apply the changes of a case
    for corner, position, n, fields in changes:
        if position == "steering":
            result[corner].steering[GRID[n]] = fields
            continue
        old = result[corner].points[position][n]
        values = {"gm_id": old.gm_id, "vgs": old.vgs, "vth": old.vth, "cgg": old.cgg, **fields}
        result[corner].points[position][n] = point(old.density, **values)
    return result


def every(corner, position, **fields):
    return [(corner, position, n, fields) for n in range(TOP[position] + 1)]


def gm_id_for(gain, share):
    return gain / (SWING * share)


def test_clean_sweep_picks_the_highest_ft():
    choices = density.pick(sweeps())
    for position, choice in choices.items():
        print(f"{position}: {choice.density:.4g} mA/um")
        assert choice.density == GRID[TOP[position]]


# Pair gain

@pytest.mark.parametrize("gain, holds", [(1.401, True), (1.399, False)])
def test_pair_gain_limit(gain, holds):
    case = sweeps(every("slow", "pair", gm_id=gm_id_for(gain, 1 / 2)))
    if holds:
        assert density.pick(case)["pair"].figures["gm_rl"] == pytest.approx(gain)
    else:
        with pytest.raises(PickError, match="pair: .*gain"):
            density.pick(case)


def test_pair_gain_is_read_at_half_the_tail():
    n = TOP["pair"]
    case = sweeps([("slow", "pair", n - 4, {"gm_id": gm_id_for(1.399, 1 / 2)})])
    assert density.pick(case)["pair"].density == GRID[n - 1]


@pytest.mark.parametrize("share, holds", [(0.951, True), (0.949, False)])
def test_pair_steering_limit(share, holds):
    case = sweeps([("slow", "steering", n, share) for n in CANDIDATES])
    if holds:
        assert density.pick(case)["pair"].figures["steering"] == share
    else:
        with pytest.raises(PickError, match="pair: .*steering"):
            density.pick(case)


@pytest.mark.parametrize("vgs, holds", [(BUDGET - STEP, True), (BUDGET + STEP, False)])
def test_pair_headroom_limit(vgs, holds):
    case = sweeps(every("slow", "pair", vgs=vgs))
    if holds:
        density.pick(case)
    else:
        with pytest.raises(PickError, match="pair: .*headroom"):
            density.pick(case)


def test_headroom_is_judged_at_slow():
    case = sweeps(every("typ", "pair", vgs=BUDGET + STEP))
    density.pick(case)


# Speed

@pytest.mark.parametrize("faster, slower", [(12, 16), (16, 12)])
def test_higher_ft_wins_in_either_order(faster, slower):
    # Let only two densities through headroom, and give one the lower Cgg
    changes = every("slow", "pair", vgs=BUDGET + STEP)
    changes += [("slow", "pair", n, {"vgs": 0.5}) for n in (12, 16)]
    changes += [("typ", "pair", faster, {"cgg": 1e-15}), ("typ", "pair", slower, {"cgg": 4e-15})]
    assert density.pick(sweeps(changes))["pair"].density == GRID[faster]


# Quad gain

@pytest.mark.parametrize("gain, holds", [(2.001, True), (1.999, False)])
def test_quad_half_tail_limit(gain, holds):
    # Change only the half-tail point of the densest candidate
    n = TOP["quad"]
    choice = density.pick(sweeps([("slow", "quad", n - 4, {"gm_id": gm_id_for(gain, 1 / 2)})]))["quad"]
    if holds:
        assert choice.density == GRID[n]
        assert choice.figures["gm_rl_half"] == pytest.approx(gain)
    else:
        assert choice.density == GRID[n - 1]


def test_quad_without_half_tail_gain_fails():
    case = sweeps(every("slow", "quad", gm_id=gm_id_for(1.999, 1 / 2)))
    with pytest.raises(PickError, match="quad: .*half the tail"):
        density.pick(case)


@pytest.mark.parametrize("gain, holds", [(1.301, True), (1.3, False), (1.299, False)])
def test_quad_quarter_tail_limit(gain, holds):
    case = sweeps(every("slow", "quad", gm_id=gm_id_for(gain, 1 / 4)))
    if holds:
        assert density.pick(case)["quad"].figures["gm_rl_quarter"] == pytest.approx(gain)
    else:
        with pytest.raises(PickError, match="quad: .*quarter of the tail"):
            density.pick(case)


@pytest.mark.parametrize("vgs, holds", [(BUDGET - STEP, True), (BUDGET + STEP, False)])
def test_quad_headroom_limit(vgs, holds):
    case = sweeps(every("slow", "quad", vgs=vgs))
    if holds:
        density.pick(case)
    else:
        with pytest.raises(PickError, match="quad: .*headroom"):
            density.pick(case)


# Clock and tail headroom

@pytest.mark.parametrize("past, holds", [(-STEP, True), (STEP, False)])
def test_tail_overdrive_limit(past, holds):
    case = sweeps(every("slow", "tail", vgs=0.45 + TAIL_DRAIN["slow"] + past))
    if holds:
        density.pick(case)
    else:
        with pytest.raises(PickError, match="tail: .*headroom"):
            density.pick(case)


@pytest.mark.parametrize("past, holds", [(-STEP, True), (STEP, False)])
def test_clock_overdrive_limit(past, holds):
    # The pair and quad sit at 0.5 V, so the clock gets the rest above the tail
    room = kit.CORNERS["slow"]["vdd"] - TAIL_DRAIN["slow"] - 0.5
    case = sweeps(every("slow", "clock", vgs=0.45 + room + past))
    if holds:
        assert density.pick(case)["clock"].figures["vds_slow"] == pytest.approx(room)
    else:
        with pytest.raises(PickError, match="clock: .*headroom"):
            density.pick(case)


def test_clock_room_follows_the_higher_of_pair_and_quad():
    case = sweeps(every("slow", "quad", vgs=0.6))
    room = kit.CORNERS["slow"]["vdd"] - TAIL_DRAIN["slow"] - 0.6
    assert density.pick(case)["clock"].figures["vds_slow"] == pytest.approx(room)


# Sweep outputs

def test_committed_runs_give_the_committed_table():
    choices = density.pick(density.load(CASES))
    table = tomllib.loads((kit.ROOT / "kit" / "densities.toml").read_text())
    for position, choice in choices.items():
        print(f"{position}: {choice.density:.4g} mA/um")
        assert table[position]["density"] == pytest.approx(choice.density, rel=1e-4)


def test_committed_tail_is_the_densest_within_its_drain():
    # The long tail is picked from its own points, so the next grid step must leave saturation
    runs = density.load(CASES)
    choice = density.pick(runs)["tail"]
    n = GRID.index(choice.density)
    chosen, above = (runs["slow"].at("tail", GRID[k]) for k in (n, n + 1))
    print(f"tail: {choice.density:.4g} mA/um, overdrive {chosen.vgs - chosen.vth:.3f} V, "
          f"next {above.vgs - above.vth:.3f} V")
    assert chosen.vgs - chosen.vth <= TAIL_DRAIN["slow"] < above.vgs - above.vth


def test_committed_pair_is_the_densest_that_steers():
    runs = density.load(CASES)
    choice = density.pick(runs)["pair"]
    n = GRID.index(choice.density)
    chosen, above = (runs["slow"].steer(GRID[k]) for k in (n, n + 1))
    print(f"pair: {choice.density:.4g} mA/um steers {chosen:.2%}, next {above:.2%}")
    assert chosen >= density.PAIR_STEERING > above


def test_missing_sweep_output_fails(tmp_path):
    shutil.copy(CASES / "typ.txt", tmp_path / "typ.txt")
    with pytest.raises(SweepError, match="no sweep results"):
        density.load(tmp_path)


def test_garbled_sweep_output_fails(tmp_path):
    shutil.copy(CASES / "typ.txt", tmp_path / "typ.txt")
    shutil.copy(CASES / "slow_garbled.txt", tmp_path / "slow.txt")
    with pytest.raises(SweepError, match="unparsed line"):
        density.load(tmp_path)


def test_missing_corner_fails():
    case = sweeps()
    del case["slow"]
    with pytest.raises(PickError, match="no slow sweep"):
        density.pick(case)


def test_toml_header_names_its_command(tmp_path):
    target = tmp_path / "densities.toml"
    density.write_toml(density.pick(sweeps()), target)
    text = target.read_text()
    assert text.startswith("# Written by plisk/sweep.py")
    assert set(tomllib.loads(text)) == set(POSITIONS)
