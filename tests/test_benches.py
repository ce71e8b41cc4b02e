"""Bench measurements on stand-in cells and on the committed netlists."""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from conftest import figures

from plisk import kit, schematic, sweep

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases" / "benches"
LAYOUT = Path(__file__).parent / "cases" / "layout"

# Kit buffer and plk_c2d_1 in front of the swing chain of the buffer bench
SOURCES = ["kitbuf_follow.sp", "c2d_fixed.sp"]


def limit(row, bound):
    limits = tomllib.loads((ROOT / "signoff" / "plisk.limits.toml").read_text())
    return next(spec[bound] for spec in limits["spec"] if spec["name"] == row)


def own_limit(row, bound):
    """A bound of the library's own rows in signoff/plisk.toml."""
    rows = tomllib.loads((ROOT / "signoff" / "plisk.toml").read_text())
    return next(spec[bound] for spec in rows["spec"] if spec["name"] == row)


def simulate(bench, folder, header, environment=None, probe=()):
    """Run a bench deck with header lines put after its title, as signoff does, and return its figures and output.

    probe holds control lines for the deck's transient, with "TRAN" where the deck's own tran line stands."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, *body = (BENCHES / f"{bench}.sp").read_text().splitlines()
    if probe:
        at = next(index for index, line in enumerate(body) if line.startswith("tran "))
        body[at:at + 1] = [body[at] if line == "TRAN" else line for line in probe]
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join([title, *header, *body, ""]))

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    if result.returncode:
        pytest.fail(f"ngspice exited {result.returncode} on {bench}:\n{output[-2000:]}")
    found = figures(output)
    print(f"{bench}: {found}", flush=True)
    return found, output


def run(bench, tmp_path, standins, nmos="nmos.sp", **parameters):
    """Run a bench deck on stand-in cells."""
    parameters.setdefault("vdd", 1.2)
    header = [f".param {name}={value}" for name, value in parameters.items()]
    header += [f".include {CASES / name}" for name in (nmos, *standins)]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"{bench}: ngspice with {', '.join(standins)} and {parameters}", flush=True)
    return simulate(bench, tmp_path, header)


def run_on_kit(bench, tmp_path, corner, cells=None, probe=()):
    """Run a bench deck on the committed netlists, or on the given ones, with the kit's models."""
    try:
        models = kit.ngspice_models()
        sweep.write_spiceinit(tmp_path)
    except (kit.KitError, sweep.SweepError) as error:
        pytest.fail(str(error))
    settings = kit.CORNERS[corner]
    header = [
        f".lib {models / 'cornerMOSlv.lib'} {settings['mos']}",
        f".lib {models / 'cornerRES.lib'} {settings['res']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
    ]
    if cells is None:
        cells = [LAYOUT / f"{cell}.spice" for cell in ("plk_bias_1", "plk_cmlbuf_1", "plk_c2d_1")]
    header += [f".include {path}" for path in cells]
    header.append(f".include {kit.ref('sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')}")

    # The kit's .spiceinit names $PDK, which may point at another kit here
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root().parent))
    print(f"{bench}: ngspice at {corner} on {', '.join(Path(path).name for path in cells)}", flush=True)
    return simulate(bench, tmp_path, header, environment, probe)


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

# Latch whose tail drain the unit tails copy, held with Q high by the bench
HELD_LATCH = {"latch_ua": 200, "latch_load": 1500, "latch_cap": "20f", "quad_gm": "2m", "tail_open": 0.25,
              "tail_hold": 0.3, "clock_ua": 0}


@pytest.mark.parametrize("t_step, settle, holds", [("198n", 199.8, True), ("199n", 200.8, False)])
def test_settle_limit(tmp_path, t_step, settle, holds):
    found, _ = run("plk_bias_1", tmp_path, ["bias_settle.sp", "latch_rc.sp"], v_final=0.2, t_step=t_step,
                   **HELD_LATCH)
    assert found["settle_ns"] == pytest.approx(settle, abs=0.01)
    assert (found["settle_ns"] <= limit("plk_bias_1_settle", "max")) == holds
    assert found["tail_ua"] == pytest.approx(200, rel=1e-4)

    # Q_N carries the bench's 1 uA pick besides the quad's current
    assert found["latch_held_mv"] == pytest.approx((200e-6 + 1e-6) * 1500 * 1e3, rel=1e-4)


def test_vbn_that_never_moves_reports_no_settle(tmp_path):
    found, output = run("plk_bias_1", tmp_path, ["bias_flat.sp", "latch_rc.sp"], **HELD_LATCH)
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
    # Give the outputs a cap, since the delay transient stalls on edges without one
    found, _ = run("plk_cmlbuf_1", tmp_path, ["bias_fixed.sp", "cmlbuf_rc.sp", *SOURCES],
                   replica_ua=200, tail_ua=230, load=1500, cap="20f")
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


# Buffer delay

@pytest.mark.parametrize("t_rise, t_fall", [(60, 30), (30, 60)])
def test_delay_takes_the_slower_edge(tmp_path, t_rise, t_fall):
    found, _ = run("plk_cmlbuf_1", tmp_path, ["bias_fixed.sp", "cmlbuf_skewed.sp", *SOURCES],
                   replica_ua=200, tail_ua=200, swing=0.4, t_rise=f"{t_rise}p", t_fall=f"{t_fall}p")
    assert found["delay_rise_ps"] == pytest.approx(t_rise, abs=1)
    assert found["delay_fall_ps"] == pytest.approx(t_fall, abs=1)
    assert found["delay_ps"] == found[f"delay_{'rise' if t_rise > t_fall else 'fall'}_ps"]


def test_buffer_that_never_toggles_reports_no_delay(tmp_path):
    found, output = run("plk_cmlbuf_1", tmp_path, ["bias_fixed.sp", "cmlbuf_stuck.sp", *SOURCES],
                        replica_ua=200, tail_ua=200, load=2000)
    for name in ("delay_rise_ps", "delay_fall_ps", "delay_ps", "settled_mv"):
        assert name not in found
        assert f"{name} = " in output
    assert found["tail_ua"] == pytest.approx(200, rel=1e-4)

    # A stuck output still has a peak to peak, and it fails the swing row
    assert found["swing_mv"] < 1
    assert found["swing_mv"] < limit("plk_cmlbuf_1_swing", "min")


@pytest.mark.parametrize("bench", ["plk_cmlbuf_1", "plk_cmlbuf_1_rate", "plk_cmlbuf_1_load"])
def test_garbled_buffer_fails(tmp_path, bench):
    with pytest.raises(pytest.fail.Exception, match=f"ngspice exited 1 on {bench}"):
        run(bench, tmp_path, ["bias_fixed.sp", "cmlbuf_garbled.sp", *SOURCES], replica_ua=200, tail_ua=200)


# Highest rate through the chain

def swings(output):
    """Swing at the tenth buffer for each rate that the bench ran, in Gb/s and mV."""
    found = re.findall(r"^at (\S+) Gb/s the tenth buffer swings (\S+) mV$", output, re.MULTILINE)
    return {float(rate): float(swing) for rate, swing in found}


@pytest.mark.parametrize("cap, rate, above", [("7.7f", 6, True), ("7.9f", 5, False)])
def test_rate_stops_below_the_first_failing_rate(tmp_path, cap, rate, above):
    # A chain of unity-gain stages with these caps puts the swing at 6 Gb/s just either side of
    # 250 mV, and 8 Gb/s well below it
    found, output = run("plk_cmlbuf_1_rate", tmp_path, ["bias_fixed.sp", "cmlbuf_lowpass.sp"],
                        replica_ua=200, tail_ua=200, load=2000, cap=cap)
    at_six = swings(output)[6]
    minimum = limit("chain_swing", "min")
    assert at_six == pytest.approx(minimum, rel=0.015)
    assert (at_six >= minimum) == above
    assert found["rate_gbps"] == rate


def test_rate_is_never_past_a_failing_rate(tmp_path):
    # Only 8 Gb/s fails, so the unbroken run from the bottom ends at 6
    found, output = run("plk_cmlbuf_1_rate", tmp_path, ["bias_fixed.sp", "cmlbuf_lowpass.sp"],
                        replica_ua=200, tail_ua=200, load=2000, cap="{rate == 8 ? 50f : 2f}")
    assert swings(output)[8] < limit("chain_swing", "min")
    assert found["rate_gbps"] == 6


@pytest.mark.parametrize("standin, parameters, last", [
    ("cmlbuf_lowpass.sp", {"load": 2000, "cap": "2f"}, 16),
    ("cmlbuf_rc.sp", {"load": 1000, "cap": "50f"}, 1),
    ("cmlbuf_stuck.sp", {"load": 2000}, 1),
])
def test_rate_without_a_limit_in_the_list_reports_no_rate(tmp_path, standin, parameters, last):
    # Every rate passes, the first rate swings 200 mV, or the chain never toggles
    found, output = run("plk_cmlbuf_1_rate", tmp_path, ["bias_fixed.sp", standin],
                        replica_ua=200, tail_ua=200, **parameters)
    assert max(swings(output)) == last
    assert "rate_gbps" not in found
    assert "rate_gbps = " in output


# Delay against 0.69 R C

def measured(output, name):
    """Value of a meas line, which ngspice prints with its own spacing."""
    match = re.search(rf"^{name}\s+=\s+(\S+)", output, re.MULTILINE)
    assert match, f"no meas line for {name}"
    return float(match.group(1))


def hand_delay(found):
    return 0.69 * found["load_ohm"] * found["load_ff"] * 1e-3


def test_delay_matches_rc_on_a_switched_standin(tmp_path):
    load, cap = 2000, 50e-15
    delay, output = run("plk_cmlbuf_1", tmp_path, ["bias_fixed.sp", "cmlbuf_rc.sp", *SOURCES],
                        replica_ua=200, tail_ua=200, load=load, cap=cap)
    found, _ = run("plk_cmlbuf_1_load", tmp_path, ["bias_fixed.sp", "cmlbuf_rc.sp"],
                   replica_ua=200, tail_ua=200, load=load, cap=cap)
    # The stand-in swings 0.4 V, not the 0.3 V of the source, so a fixed middle level would
    # split the two edges apart
    assert measured(output, "x_high") - measured(output, "x_low") == pytest.approx(0.4, abs=1e-3)
    assert found["load_ohm"] == pytest.approx(load, rel=1e-3)
    assert found["load_ff"] == pytest.approx(cap * 1e15, rel=1e-3)
    print(f"stand-in: delay {delay['delay_ps']:.2f} ps, 0.69 R C {hand_delay(found):.2f} ps")
    assert delay["delay_rise_ps"] == pytest.approx(delay["delay_fall_ps"], abs=0.5)
    assert delay["delay_ps"] == pytest.approx(hand_delay(found), rel=0.01)


def test_delay_matches_rc_on_the_kit(tmp_path):
    delay, _ = run_on_kit("plk_cmlbuf_1", tmp_path, "typ")
    found, _ = run_on_kit("plk_cmlbuf_1_load", tmp_path, "typ")
    hand = hand_delay(found)
    print(f"plk_cmlbuf_1 at typ: delay {delay['delay_ps']:.2f} ps, load {found['load_ohm']:.0f} ohm, "
          f"{found['load_ff']:.2f} fF, 0.69 R C {hand:.2f} ps")
    assert delay["delay_ps"] == pytest.approx(hand, rel=0.2)


# Buffer swing after four buffers from plk_c2d_1

def test_buffer_swing_matches_tail_times_load(tmp_path):
    # Fully switched stages pass on their tail current times their load, not the converter's swing
    found, _ = run("plk_cmlbuf_1", tmp_path, ["bias_fixed.sp", "cmlbuf_rc.sp", *SOURCES],
                   replica_ua=200, tail_ua=200, load=1800, cap="20f")
    assert found["swing_mv"] == pytest.approx(360, rel=0.002)
    assert found["settled_mv"] == pytest.approx(360, rel=0.002)


# Converter from CMOS

def test_converter_matches_hand_values(tmp_path):
    tail_ua, load, cap = 200, 1800, 50e-15
    found, _ = run("plk_c2d_1", tmp_path, ["bias_fixed.sp", "cmlbuf_rc.sp", "kitbuf_follow.sp", "c2d_rc.sp"],
                   replica_ua=200, tail_ua=tail_ua, load=load, cap=cap)
    assert found["tail_ua"] == pytest.approx(tail_ua, rel=1e-3)
    assert found["swing_mv"] == pytest.approx(tail_ua * 1e-6 * load * 1e3, rel=0.002)

    # Take ln 2 R C for both edges, since the stand-in switches its tail at once
    hand = math.log(2) * load * cap * 1e12
    assert found["delay_rise_ps"] == pytest.approx(hand, rel=0.01)
    assert found["delay_fall_ps"] == pytest.approx(hand, rel=0.01)


def test_converter_swing_is_peak_to_peak(tmp_path):
    # Each edge of A kicks X by VDD C_kick / (C_kick + C) against its own move, past both settled levels
    tail_ua, load, cap, kick = 200, 1800, 50e-15, 5e-15
    found, _ = run("plk_c2d_1", tmp_path, ["bias_fixed.sp", "cmlbuf_rc.sp", "kitbuf_follow.sp", "c2d_kick.sp"],
                   replica_ua=200, tail_ua=tail_ua, load=load, cap=cap, kick=kick)
    settled = tail_ua * 1e-6 * load * 1e3
    assert found["settled_mv"] == pytest.approx(settled, rel=0.002)
    assert found["swing_mv"] == pytest.approx(settled + 2 * 1200 * kick / (kick + cap), rel=0.03)


# Chain from plk_c2d_1

@pytest.mark.parametrize("load, holds", [(1255, True), (1245, False)])
def test_chain_from_converter_swing_limit(tmp_path, load, holds):
    found, _ = run("chain", tmp_path, ["bias_fixed.sp", "cmlbuf_switched.sp", *SOURCES],
                   replica_ua=200, tail_ua=200, load=load)
    assert found["swing_mv"] == pytest.approx(0.2 * load, abs=0.05)
    assert (found["swing_mv"] >= limit("chain_swing", "min")) == holds


# Converter to CMOS, with duty.py as signoff runs it

@pytest.mark.parametrize("t_rise, t_fall, duty", [(30, 132, 60.2), (132, 30, 39.8)])
def test_converter_duty_end_to_end(tmp_path, t_rise, t_fall, duty):
    found, output = run("plk_d2c_1", tmp_path,
                        ["bias_fixed.sp", "cmlbuf_switched.sp", *SOURCES, "d2c_skewed.sp", "flop_clock.sp"],
                        replica_ua=200, tail_ua=200, load=1500, t_rise=f"{t_rise}p", t_fall=f"{t_fall}p")
    tails = [float(value) for value in re.findall(r"^tail_ua = (\S+)$", output, re.MULTILINE)]
    assert tails == pytest.approx([200, 200], rel=1e-3)

    # Add ln 2 R C of the stand-in's output, 1 kohm into its own 10 fF and two 2 fF clock pins
    output_rc = math.log(2) * 1e3 * 14e-15 * 1e12
    assert found["delay_rise_ps"] == pytest.approx(t_rise + output_rc, abs=1)
    assert found["delay_fall_ps"] == pytest.approx(t_fall + output_rc, abs=1)
    assert found["delay_ps"] == max(found["delay_rise_ps"], found["delay_fall_ps"])

    # Run the post script on what the deck wrote
    print(f"duty.py in {tmp_path}", flush=True)
    result = subprocess.run([sys.executable, str(BENCHES / "duty.py")], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    print(result.stdout + result.stderr, flush=True)
    assert result.returncode == 0
    measured = figures(result.stdout)

    # Hold X high for the 500 ps of the clock plus the fall delay less the rise delay
    hand = (500 + found["delay_fall_ps"] - found["delay_rise_ps"]) / 10
    assert measured["duty_pct"] == pytest.approx(hand, abs=0.02)
    assert measured["duty_pct"] == pytest.approx(duty, abs=0.1)
    assert measured["duty_average_pct"] == pytest.approx(measured["duty_pct"], abs=0.1)
    assert not limit("plk_d2c_1_duty", "min") <= measured["duty_pct"] <= limit("plk_d2c_1_duty", "max")


# Latch bench

LATCH_SOURCES = ["bias_fixed.sp", "cmlbuf_rc.sp", *SOURCES]
BUFFERS = {"replica_ua": 200, "tail_ua": 200, "load": 1500, "cap": "20f"}
LATCH = {"latch_ua": 200, "latch_load": 1500, "latch_cap": "50f", "quad_gm": "2m",
         "tail_open": 0.25, "tail_hold": 0.3, "clock_ua": 150}


def repeated(output, name):
    """Every value printed under one name, in the order printed."""
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)]


def run_latch(tmp_path, standin="latch_rc.sp", **parameters):
    return run("plk_cmllat_1", tmp_path, [*LATCH_SOURCES, standin], nmos="nmos_drain.sp", **(BUFFERS | parameters))


def test_latch_matches_hand_values(tmp_path):
    found, output = run_latch(tmp_path, **LATCH)

    # Read the copy at its own drain voltage, transparent first, then in hold
    assert repeated(output, "tail_ua") == pytest.approx([200 * 1.25, 200 * 1.3], rel=1e-4)
    assert repeated(output, "supply_ua") == pytest.approx([200 + 150, 200 + 150], rel=1e-4)

    # Swing by the current times the load
    assert found["swing_mv"] == pytest.approx(200e-6 * 1500 * 1e3, rel=0.002)
    assert found["settled_mv"] == pytest.approx(200e-6 * 1500 * 1e3, rel=0.002)

    # Take ln 2 R C for every edge, since the stand-in switches at once. D edges come just after a
    # source corner, where the step is short; CK edges come through five stages, and the deck's
    # 10 ps step resolves them less closely.
    hand = math.log(2) * 1500 * 50e-15 * 1e12
    for edge in ("rise", "fall"):
        assert found[f"delay_d_{edge}_ps"] == pytest.approx(hand, rel=0.015)
        assert found[f"delay_ck_{edge}_ps"] == pytest.approx(hand, rel=0.04)


@pytest.mark.parametrize("target", [150, 252, 248])
def test_latch_regeneration_matches_exponential(tmp_path, target):
    # Grow 20 mV as exp(t/tau) with tau = R C/(gm R - 1), clipped only past latch_ua/quad_gm = 400 mV
    load, gm = 1500, 1e-3
    tau = 10e-9 / math.log(target / 20)
    cap = tau * (gm * load - 1) / load
    found, output = run_latch(tmp_path, **(LATCH | {"latch_ua": 400, "quad_gm": gm, "latch_cap": cap}))
    assert repeated(output, "regen_start_mv") == pytest.approx([20, 20], abs=0.05)
    assert found["regen_mv"] == pytest.approx(target, rel=0.002)
    assert (found["regen_mv"] >= limit("plk_cmllat_1_regen", "min")) == (target >= 250)


@pytest.mark.parametrize("load, holds", [(1245, False), (1255, True), (2245, True), (2255, False)])
def test_latch_swing_limits(tmp_path, load, holds):
    found, _ = run_latch(tmp_path, **(LATCH | {"latch_load": load, "latch_cap": "20f"}))
    assert found["swing_mv"] == pytest.approx(0.2 * load, abs=0.5)
    inside = limit("plk_cmllat_1_swing", "min") <= found["swing_mv"] <= limit("plk_cmllat_1_swing", "max")
    assert inside == holds


@pytest.mark.parametrize("tail, holds", [(149, False), (151, True), (279, True), (281, False)])
def test_latch_tail_limits(tmp_path, tail, holds):
    # Both readings sit at a drain of 0.25 V, so the copy carries replica_ua times 1.25
    found, output = run_latch(tmp_path, **(LATCH | {"tail_hold": 0.25, "replica_ua": tail / 1.25}))
    tails = repeated(output, "tail_ua")
    assert tails == pytest.approx([tail, tail], rel=1e-4)
    inside = [limit("plk_cmllat_1_tail", "min") <= value <= limit("plk_cmllat_1_tail", "max") for value in tails]
    assert inside == [holds, holds]


@pytest.mark.parametrize("t_rise, t_fall", [(60, 30), (30, 60)])
def test_latch_delay_takes_the_slower_edge(tmp_path, t_rise, t_fall):
    found, _ = run_latch(tmp_path, "latch_skewed.sp", swing=0.3, t_rise=f"{t_rise}p", t_fall=f"{t_fall}p")
    for path in ("d", "ck"):
        assert found[f"delay_{path}_rise_ps"] == pytest.approx(t_rise, abs=3)
        assert found[f"delay_{path}_fall_ps"] == pytest.approx(t_fall, abs=3)
        slower = "rise" if t_rise > t_fall else "fall"
        assert found[f"delay_{path}_ps"] == found[f"delay_{path}_{slower}_ps"]

    # Its outputs are stiff and equal at balance, so the 20 mV source cannot set them apart
    assert found["regen_start_mv"] < own_limit("plk_cmllat_1_regen_start", "min")


def test_stuck_latch_reports_no_delay_or_regeneration(tmp_path):
    found, output = run_latch(tmp_path, "latch_stuck.sp", latch_load=1500, latch_ua=200)
    names = ["delay_d_rise_ps", "delay_d_fall_ps", "delay_d_ps", "delay_ck_rise_ps", "delay_ck_fall_ps",
             "delay_ck_ps", "settled_mv", "regen_start_mv", "regen_mv"]
    for name in names:
        assert name not in found
        assert f"{name} = " in output

    # A stuck output still has a peak to peak, and it fails the swing row
    assert found["swing_mv"] < limit("plk_cmllat_1_swing", "min")


def test_garbled_latch_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="ngspice exited 1 on plk_cmllat_1"):
        run_latch(tmp_path, "latch_garbled.sp", **LATCH)


def test_latch_tail_copy_matches_the_device_on_the_kit(tmp_path):
    # Read XM7's own current beside the copy, which only the schematic allows
    netlists = tmp_path / "netlists"
    try:
        cells = [schematic.netlist(cell, out_dir=netlists) for cell in ("plk_bias_1", "plk_cmlbuf_1", "plk_c2d_1",
                                                                         "plk_cmllat_1")]
    except kit.KitError as error:
        pytest.fail(str(error))
    device = "@n.xheld.xm7.nsg13_lv_nmos[ids]"
    probe = [f"save all {device}", "TRAN", f"let xm7 = {device}", "meas tran xm7_open find xm7 at=0",
             "meas tran xm7_hold avg xm7 from=3n to=3.5n"]
    found, output = run_on_kit("plk_cmllat_1", tmp_path, "typ", cells=cells, probe=probe)
    tails = repeated(output, "tail_ua")
    device_ua = [measured(output, "xm7_open") * 1e6, measured(output, "xm7_hold") * 1e6]
    print(f"plk_cmllat_1 at typ: copy {tails} uA, XM7 {device_ua} uA")
    assert tails == pytest.approx(device_ua, rel=1e-3)
    assert tails[1] > tails[0]


# Headroom bench

HEADROOM_SOURCES = ["bias_fixed.sp", "latch_nodes.sp", "tails_by_state.sp"]
NODES = {"latch_ua": 200, "latch_load": 1500, "sd_open": 0.5, "sd_skew": 0, "sq_hold": 0.6, "sq_skew": 0,
         "tail_open": 0.2, "tail_hold": 0.2, "cs_open": 0.45, "cs_hold": 0.45, "ct_open": 0.2, "ct_hold": 0.2}
TAILS = {"buffer_ua": 240, "c2d_a1_ua": 240, "c2d_a0_ua": 240, "d2c_a1_ua": 240, "d2c_a0_ua": 240}


def run_headroom(tmp_path, **parameters):
    return run("headroom", tmp_path, HEADROOM_SOURCES, nmos="nmos_drain.sp", **({"replica_ua": 200} | parameters))


# Two cases with every least value, and every largest tail deviation, in the other state
LOWER = {
    "first": {"sd_open": 0.5, "sd_skew": 0.02, "sq_hold": 0.6, "sq_skew": -0.03, "tail_open": 0.25, "tail_hold": 0.3,
              "cs_open": 0.45, "cs_hold": 0.4, "ct_open": 0.2, "ct_hold": 0.22,
              "buffer_ua": 230, "c2d_a1_ua": 252, "c2d_a0_ua": 230, "d2c_a1_ua": 260, "d2c_a0_ua": 230},
    "second": {"sd_open": 0.55, "sd_skew": -0.02, "sq_hold": 0.5, "sq_skew": 0.03, "tail_open": 0.3,
               "tail_hold": 0.25, "cs_open": 0.4, "cs_hold": 0.45, "ct_open": 0.22, "ct_hold": 0.05,
               "buffer_ua": 250, "c2d_a1_ua": 245, "c2d_a0_ua": 228, "d2c_a1_ua": 250, "d2c_a0_ua": 215},
}


@pytest.mark.parametrize("case", LOWER)
def test_headroom_matches_hand_values(tmp_path, case):
    values = LOWER[case]
    found, _ = run_headroom(tmp_path, latch_ua=200, latch_load=1500, **values)

    # Take every drain-source voltage from the stand-in's nodes, with Q low at VDD - 0.3 V and the
    # shifted clock low at 0.6 V. The first state of each pair is D high or Q high.
    low = 1.2 - 200e-6 * 1500
    sd = [values["sd_open"] + values["sd_skew"], values["sd_open"] - values["sd_skew"]]
    sq = [values["sq_hold"] + values["sq_skew"], values["sq_hold"] - values["sq_skew"]]
    tail = [values["tail_open"], values["tail_hold"]]
    cs = [values["cs_open"], values["cs_hold"]]
    ct = [values["ct_open"], values["ct_hold"]]
    hand = {
        "data_pair_vds_mv": low - max(sd),
        "quad_vds_mv": low - max(sq),
        "clock_pair_vds_mv": min(min(sd) - tail[0], min(sq) - tail[1]),
        "tail_vds_mv": min(tail),
        "stage_pair_vds_mv": 0.6 - max(cs),
        "series_vds_mv": min(cs[0] - ct[0], cs[1] - ct[1]),
        "stage_tail_vds_mv": min(ct),
    }
    for name, volts in hand.items():
        assert found[name] == pytest.approx(volts * 1e3, abs=0.01), name

    # Copy every tail at its own drain against the replica, whose drain sits at 0.2 V
    replica = 200 * 1.2
    deviation = lambda current: (current / replica - 1) * 100
    latch = [deviation(200 * (1 + volts)) for volts in tail + ct]
    assert found["replica_ua"] == pytest.approx(replica, rel=1e-4)
    for name, value in zip(["latch_tail_d1_pct", "latch_tail_q0_pct", "stage_tail_d0_pct", "stage_tail_q1_pct"], latch):
        assert found[name] == pytest.approx(value, abs=1e-3), name
    assert found["latch_tail_match_pct"] == pytest.approx(max(map(abs, latch)), abs=1e-3)
    assert found["buffer_tail_match_pct"] == pytest.approx(abs(deviation(values["buffer_ua"])), abs=1e-3)
    for cell in ("c2d", "d2c"):
        states = [deviation(values[f"{cell}_a1_ua"]), deviation(values[f"{cell}_a0_ua"])]
        assert found[f"{cell}_tail_match_pct"] == pytest.approx(max(map(abs, states)), abs=1e-3)


@pytest.mark.parametrize("row, parameters", [
    ("headroom_latch_tail_match", {"tail_hold": 0.2 + 1.2 * 0.049}),
    ("headroom_latch_tail_match", {"tail_hold": 0.2 + 1.2 * 0.051}),
    ("headroom_buffer_tail_match", {"buffer_ua": 240 * 0.951}),
    ("headroom_buffer_tail_match", {"buffer_ua": 240 * 0.949}),
    ("headroom_c2d_tail_match", {"c2d_a0_ua": 240 * 1.049}),
    ("headroom_c2d_tail_match", {"c2d_a0_ua": 240 * 1.051}),
    ("headroom_d2c_tail_match", {"d2c_a1_ua": 240 * 0.951}),
    ("headroom_d2c_tail_match", {"d2c_a1_ua": 240 * 0.949}),
])
def test_headroom_tail_match_limits(tmp_path, row, parameters):
    # Put every other tail on the replica, and this one 4.9% or 5.1% off it
    found, _ = run_headroom(tmp_path, **(NODES | TAILS | parameters))
    figure = row.removeprefix("headroom_") + "_pct"
    off = found[figure]
    assert off == pytest.approx(4.9, abs=1e-3) or off == pytest.approx(5.1, abs=1e-3)
    assert (off <= own_limit(row, "max")) == (off < 5)
    others = {"latch_tail_match_pct", "buffer_tail_match_pct", "c2d_tail_match_pct", "d2c_tail_match_pct"} - {figure}
    for name in others:
        assert found[name] == pytest.approx(0, abs=1e-3)


def test_zero_replica_reports_no_tail_match(tmp_path):
    found, output = run_headroom(tmp_path, **(NODES | TAILS | {"replica_ua": 0}))
    for name in ("latch_tail_match_pct", "buffer_tail_match_pct", "c2d_tail_match_pct", "d2c_tail_match_pct",
                 "latch_tail_d1_pct", "d2c_tail_a0_pct"):
        assert name not in found
        assert re.search(rf"(?m)^{name} = *$", output)
    assert found["tail_vds_mv"] == pytest.approx(200, abs=0.01)


def test_latch_without_inner_nets_fails(tmp_path):
    # latch_rc.sp has no sd, sq, cs or ct
    with pytest.raises(pytest.fail.Exception, match="ngspice exited 1 on headroom"):
        run("headroom", tmp_path, ["bias_fixed.sp", "latch_rc.sp", "tails_by_state.sp"], nmos="nmos_drain.sp",
            replica_ua=200, **(LATCH | TAILS))
