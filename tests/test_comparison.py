"""Kit cell comparison bench"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import figures

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "sg13g2_buf_4.sp"
LATCH_DECK = ROOT / "benches" / "sg13g2_dlhq_1.sp"
AREA = ROOT / "benches" / "lef_area.py"
CASES = Path(__file__).parent / "cases" / "benches"

LOADS = {"fo4": 4, "fo2": 2}
SWITCHED = {"c_in": 5e-15, "c_out": 10e-15, "i_low": 100e-12, "i_high": 300e-12}
PATTERN_HZ = 0.5e9
DELAYS = [f"{load}_{name}_ps" for load in LOADS for name in ("rise", "fall", "delay", "mean")]
DELAYS += ["flop2_rise_ps", "flop2_fall_ps", "flop2_delay_ps"]

# Two flop clock pins of the stand-in, driven at 1 GHz
FLOP_PINS = 2 * 2e-15
CLOCK_HZ = 1e9


def simulate(tmp_path, standin, deck=DECK, others=("flop_clock.sp",), **parameters):
    """(exit status, output) of a deck with stand-in kit cells put after its title, as signoff does."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, *body = deck.read_text().splitlines()
    parameters.setdefault("vdd", 1.2)
    header = [f".param {name}={value}" for name, value in parameters.items()]
    header += [f".include {CASES / name}" for name in (standin, *others)]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    path = tmp_path / "deck.sp"
    path.write_text("\n".join([title, *header, *body, ""]))

    print(f"{deck.stem}: ngspice with {', '.join((standin, *others))} and {parameters}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"{deck.stem}: exit {result.returncode}, {figures(output)}", flush=True)
    return result.returncode, output


def run(tmp_path, standin, **parameters):
    status, output = simulate(tmp_path, standin, **parameters)
    if status:
        pytest.fail(f"ngspice exited {status}:\n{output[-2000:]}")
    return figures(output), output


def area(*arguments):
    print(f"lef_area {' '.join(arguments)}", flush=True)
    result = subprocess.run([sys.executable, str(AREA), *arguments], capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    return result


def check_edges(found, rise_name, fall_name, larger_name, r_up, r_down, capacitance):
    """Both edges against ln 2 R C within 0.5 ps, and the larger one against both; return the printed edges."""
    rise = math.log(2) * r_up * capacitance * 1e12
    fall = math.log(2) * r_down * capacitance * 1e12
    assert found[rise_name] == pytest.approx(rise, abs=0.5)
    assert found[fall_name] == pytest.approx(fall, abs=0.5)
    edges = found[rise_name], found[fall_name]
    assert found[larger_name] == pytest.approx(max(edges), abs=1e-3)
    assert found[larger_name] == pytest.approx(max(rise, fall), abs=0.5)
    return edges


# Delay

@pytest.mark.parametrize("r_up, r_down", [(2000, 1000), (1000, 2000)])
def test_larger_and_mean_delay_in_either_order(tmp_path, r_up, r_down):
    found, _ = run(tmp_path, "kitbuf_switched.sp", r_up=r_up, r_down=r_down, **SWITCHED)
    for load, fanout in LOADS.items():
        capacitance = SWITCHED["c_out"] + fanout * SWITCHED["c_in"]
        edges = check_edges(found, f"{load}_rise_ps", f"{load}_fall_ps", f"{load}_delay_ps", r_up, r_down, capacitance)
        assert found[f"{load}_mean_ps"] == pytest.approx(sum(edges) / 2, abs=1e-3)

    # Check the flop load the same way
    capacitance = SWITCHED["c_out"] + FLOP_PINS
    assert found["flop2_rise_ps"] == pytest.approx(math.log(2) * r_up * capacitance * 1e12, abs=0.5)
    assert found["flop2_fall_ps"] == pytest.approx(math.log(2) * r_down * capacitance * 1e12, abs=0.5)
    assert found["flop2_delay_ps"] == pytest.approx(max(found["flop2_rise_ps"], found["flop2_fall_ps"]), abs=1e-3)


def test_buffer_that_never_switches_gives_no_delay(tmp_path):
    found, output = run(tmp_path, "kitbuf_stuck.sp")
    for name in DELAYS:
        assert name not in found
        assert re.search(rf"(?m)^{name} = *$", output)


def test_garbled_buffer_fails(tmp_path):
    status, output = simulate(tmp_path, "kitbuf_garbled.sp")
    assert status != 0
    assert not set(DELAYS) & set(figures(output))


# Supply current

@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_average_current_matches_c_v_f(tmp_path, vdd):
    found, _ = run(tmp_path, "kitbuf_switched.sp", vdd=vdd, r_up=1000, r_down=1000, **SWITCHED)
    leakage = (SWITCHED["i_low"] + SWITCHED["i_high"]) / 2
    for load, fanout in LOADS.items():
        capacitance = SWITCHED["c_out"] + fanout * SWITCHED["c_in"]
        hand = (capacitance * vdd * PATTERN_HZ + leakage) * 1e6
        assert found[f"{load}_average_ua"] == pytest.approx(hand, rel=0.002)
    hand = ((SWITCHED["c_out"] + FLOP_PINS) * vdd * CLOCK_HZ + leakage) * 1e6
    assert found["flop2_average_ua"] == pytest.approx(hand, rel=0.002)


@pytest.mark.parametrize("i_low, i_high", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_static_current_in_each_state(tmp_path, i_low, i_high):
    parameters = SWITCHED | {"i_low": i_low, "i_high": i_high}
    found, _ = run(tmp_path, "kitbuf_switched.sp", r_up=1000, r_down=1000, **parameters)
    for load in LOADS:
        assert found[f"{load}_static_a0_na"] == pytest.approx(i_low * 1e9, rel=1e-3)
        assert found[f"{load}_static_a1_na"] == pytest.approx(i_high * 1e9, rel=1e-3)


# Area from LEF

@pytest.mark.parametrize("cell, width", [("sg13g2_buf_4", 3.84), ("sg13g2_dlhq_1", 8.16)])
def test_kit_area(cell, width):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    result = area(cell)
    assert result.returncode == 0
    assert figures(result.stdout) == {"width_um": width, "area_um2": pytest.approx(width * 3.78, abs=1e-6)}


def test_case_area():
    result = area("case_buf", "--lef", str(CASES / "rows.lef"))
    assert figures(result.stdout) == {"width_um": 1.92, "area_um2": pytest.approx(7.2576, abs=1e-6)}


@pytest.mark.parametrize("cell, lef", [
    ("case_tall", "rows.lef"),
    ("case_garbled", "rows.lef"),
    ("case_unsized", "rows.lef"),
    ("case_open", "rows.lef"),
    ("nocell", "rows.lef"),
    ("case_buf", "missing.lef"),
])
def test_unreadable_area_has_no_number(cell, lef):
    result = area(cell, "--lef", str(CASES / lef))
    assert figures(result.stdout) == {}
    assert result.stdout.splitlines() == ["width_um = ", "area_um2 = "]
    assert result.stderr.startswith("lef_area: ")


# Kit latch beside plk_cmllat_1

# Two sg13g2_buf_4 inputs of kitbuf_follow.sp on Q
LATCH_LOAD = 2 * 5e-15
LATCHED = {"c_out": 10e-15, "c_clock": 5e-15}
LATCH_DELAYS = [f"delay_{path}_{name}_ps" for path in ("gate", "d") for name in ("rise", "fall")]
LATCH_DELAYS += ["delay_gate_ps", "delay_d_ps"]


def simulate_latch(tmp_path, standin, **parameters):
    return simulate(tmp_path, standin, deck=LATCH_DECK, others=("kitbuf_follow.sp",), **parameters)


def run_latch(tmp_path, standin, **parameters):
    status, output = simulate_latch(tmp_path, standin, **parameters)
    if status:
        pytest.fail(f"ngspice exited {status}:\n{output[-2000:]}")
    return figures(output), output


@pytest.mark.parametrize("r_up, r_down, leaks", [
    (2000, 1000, (100e-12, 200e-12, 300e-12, 400e-12)),
    (1000, 2000, (400e-12, 300e-12, 200e-12, 100e-12)),
])
def test_latch_delays_and_currents_in_either_order(tmp_path, r_up, r_down, leaks):
    states = dict(zip(("i_d1", "i_d0", "i_q1", "i_q0"), leaks))
    found, _ = run_latch(tmp_path, "dlhq_switched.sp", r_up=r_up, r_down=r_down, **(LATCHED | states))

    # Take ln 2 R C into the latch's own output and two buffer inputs, from GATE and from D alike
    capacitance = LATCHED["c_out"] + LATCH_LOAD
    for path in ("gate", "d"):
        check_edges(found, f"delay_{path}_rise_ps", f"delay_{path}_fall_ps", f"delay_{path}_ps", r_up, r_down,
                    capacitance)

    # Charge the inner clock node once a clock period, and Q once every two
    clock = LATCHED["c_clock"] * 1.2 * CLOCK_HZ
    output = capacitance * 1.2 * CLOCK_HZ / 2
    assert found["clock_average_ua"] == pytest.approx(clock * 1e6, rel=0.003)
    assert found["average_ua"] == pytest.approx((clock + output) * 1e6, rel=0.003)

    # Read each static state's own leakage
    for figure, name in [("g1_d1", "i_d1"), ("g1_d0", "i_d0"), ("g0_q1", "i_q1"), ("g0_q0", "i_q0")]:
        assert found[f"static_{figure}_na"] == pytest.approx(states[name] * 1e9, rel=1e-3)


def test_latch_that_never_switches_gives_no_delay(tmp_path):
    # Its storage node never holds a high state either, so that hold state has no current
    found, output = run_latch(tmp_path, "dlhq_stuck.sp")
    for name in [*LATCH_DELAYS, "static_g0_q1_na"]:
        assert name not in found
        assert re.search(rf"(?m)^{name} = *$", output)
    assert found["static_g0_q0_na"] == pytest.approx(1.2, rel=1e-3)


def test_garbled_latch_fails(tmp_path):
    status, output = simulate_latch(tmp_path, "dlhq_garbled.sp")
    assert status != 0
    assert not set(LATCH_DELAYS) & set(figures(output))
