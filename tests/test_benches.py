"""Bench measurements on stand-in cells."""

import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases" / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def limit(row, bound):
    limits = tomllib.loads((ROOT / "signoff" / "plisk.limits.toml").read_text())
    return next(spec[bound] for spec in limits["spec"] if spec["name"] == row)


def figures(text):
    """Return every 'name = number' line; a name printed without a number is left out."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def run(bench, tmp_path, standins, **parameters):
    """Run a bench deck with stand-in cells put in front of it and return its figures and output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, *body = (BENCHES / f"{bench}.sp").read_text().splitlines()

    # Put the supply, the case and the stand-ins after the title line, as signoff does
    parameters.setdefault("vdd", 1.2)
    header = [f".param {name}={value}" for name, value in parameters.items()]
    header += [f".include {CASES / name}" for name in ("nmos.sp", *standins)]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([title, *header, *body, ""]))

    print(f"{bench}: ngspice with {', '.join(standins)} and {parameters}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode:
        pytest.fail(f"ngspice exited {result.returncode} on {bench}:\n{output[-2000:]}")
    found = figures(output)
    print(f"{bench}: {found}", flush=True)
    return found, output


# Figure reader

def test_reader_skips_a_name_without_a_number():
    found = figures("swing_mv = 312.5\nsettle_ns = \nring_pct = nan3\n")
    assert found == {"swing_mv": 312.5}


# Chain swing

def test_chain_swing_matches_tail_times_load(tmp_path):
    # A fully switched stage swings by its tail current times its load
    tail_ua, load = 200, 2000
    found, _ = run("chain10", tmp_path, ["bias_fixed.sp", "cmlbuf_switched.sp"],
                   replica_ua=tail_ua, tail_ua=tail_ua, load=load)
    hand = tail_ua * 1e-6 * load * 1e3
    assert found["swing_mv"] == pytest.approx(hand, rel=0.002)
    assert found["tail_match_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("load, holds", [(1255, True), (1245, False)])
def test_chain_swing_limit(tmp_path, load, holds):
    found, _ = run("chain10", tmp_path, ["bias_fixed.sp", "cmlbuf_switched.sp"],
                   replica_ua=200, tail_ua=200, load=load)
    minimum = limit("chain_swing", "min")
    assert found["swing_mv"] == pytest.approx(0.2 * load, abs=0.05)
    assert (found["swing_mv"] >= minimum) == holds


# Worst tail in the chain

@pytest.mark.parametrize("first, step, worst", [
    (-0.07, 0.01, 7.0),
    (0.03, -0.01, 6.0),
])
def test_worst_tail_in_either_order(tmp_path, first, step, worst):
    # Stage k draws the replica current times 1 + first + step (k - 1)
    found, _ = run("chain10", tmp_path, ["bias_fixed.sp", "cmlbuf_shifted.sp"],
                   replica_ua=200, first=first, step=step)
    assert found["tail_match_pct"] == pytest.approx(worst, abs=0.01)


def test_zero_replica_reports_no_tail_match(tmp_path):
    found, output = run("chain10", tmp_path, ["bias_fixed.sp", "cmlbuf_shifted.sp"],
                        replica_ua=0, first=0, step=0)
    assert "tail_match_pct" not in found
    assert "swing_mv" in found


# VBN settling

@pytest.mark.parametrize("t_step, settle, holds", [("198n", 199.8, True), ("199n", 200.8, False)])
def test_settle_limit(tmp_path, t_step, settle, holds):
    found, _ = run("plk_bias_1", tmp_path, ["bias_settle.sp"], v_final=0.2, t_step=t_step)
    assert found["settle_ns"] == pytest.approx(settle, abs=0.01)
    assert (found["settle_ns"] <= limit("plk_bias_1_settle", "max")) == holds
    assert found["tail_ua"] == pytest.approx(200, rel=1e-4)


def test_vbn_that_never_moves_reports_no_settle(tmp_path):
    found, output = run("plk_bias_1", tmp_path, ["bias_flat.sp"])
    assert "settle_ns" not in found
    assert "settle_ns = " in output


# Light load

@pytest.mark.parametrize("v_after, kick, rebound, ring", [
    (0.499, -0.010, 0.002, 20.0),
    (0.499, 0.008, -0.003, 37.5),
    (0.495, -0.002, 0.0005, 25.0),
])
def test_overshoot_and_ring_in_either_direction(tmp_path, v_after, kick, rebound, ring):
    # The last case moves VBN by more than its kick, so the level before the step must not count
    found, _ = run("plk_bias_1_light", tmp_path, ["bias_step.sp"],
                   v_final=0.5, overshoot=0.1, v_after=v_after, kick=kick, rebound=rebound)
    assert found["overshoot_pct"] == pytest.approx(10.0, abs=0.01)
    assert found["settle_ns"] == pytest.approx(38.0, abs=0.01)
    assert found["change_mv"] == pytest.approx((v_after - 0.5) * 1e3, abs=0.001)
    assert found["kick_mv"] == pytest.approx(abs(kick) * 1e3, abs=0.01)
    assert found["ring_pct"] == pytest.approx(ring, abs=0.05)


def test_step_without_kick_reports_no_ring(tmp_path):
    found, _ = run("plk_bias_1_light", tmp_path, ["bias_flat.sp"])
    assert "ring_pct" not in found
    assert "settle_ns" not in found


# Buffer tail

def test_buffer_tail_current(tmp_path):
    found, _ = run("plk_cmlbuf_1", tmp_path, ["bias_fixed.sp", "cmlbuf_switched.sp"],
                   replica_ua=200, tail_ua=230, load=1500)
    assert found["tail_ua"] == pytest.approx(230, rel=1e-4)


# Pair gain and steering

def test_gain_and_steering_match_hand_calculation(tmp_path):
    # Differential gain gm load at balance, and (1 + tanh(gm vid / tail)) / 2 of the tail when switched
    tail_ua, gm, load = 200, 1e-3, 1500
    found, _ = run("plk_cmlbuf_1_gain", tmp_path, ["bias_fixed.sp", "cmlbuf_linear.sp"],
                   replica_ua=tail_ua, tail_ua=tail_ua, gm_pair=gm, load=load)
    assert found["gm_rl"] == pytest.approx(gm * load, rel=0.01)
    share = lambda vid: 100 * (1 + math.tanh(gm * vid / (tail_ua * 1e-6))) / 2
    assert found["steering_pct"] == pytest.approx(share(0.3 * 1.2), abs=0.05)
    assert found["steering_250mv_pct"] == pytest.approx(share(0.25), abs=0.05)


@pytest.mark.parametrize("load, holds", [(1410, True), (1390, False)])
def test_gain_limit(tmp_path, load, holds):
    found, _ = run("plk_cmlbuf_1_gain", tmp_path, ["bias_fixed.sp", "cmlbuf_linear.sp"],
                   replica_ua=200, tail_ua=200, gm_pair=1e-3, load=load)
    assert (found["gm_rl"] >= 1.4) == holds
