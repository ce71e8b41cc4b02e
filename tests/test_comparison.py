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


def simulate(tmp_path, standin, **parameters):
    """(exit status, output) of the deck with a stand-in sg13g2_buf_4 put after its title, as signoff does."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, *body = DECK.read_text().splitlines()
    parameters.setdefault("vdd", 1.2)
    header = [f".param {name}={value}" for name, value in parameters.items()]
    header.append(f".include {CASES / standin}")
    header.append(f".include {CASES / 'flop_clock.sp'}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([title, *header, *body, ""]))

    print(f"sg13g2_buf_4: ngspice with {standin} and {parameters}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"sg13g2_buf_4: exit {result.returncode}, {figures(output)}", flush=True)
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


# Delay

@pytest.mark.parametrize("r_up, r_down", [(2000, 1000), (1000, 2000)])
def test_larger_and_mean_delay_in_either_order(tmp_path, r_up, r_down):
    found, _ = run(tmp_path, "kitbuf_switched.sp", r_up=r_up, r_down=r_down, **SWITCHED)
    for load, fanout in LOADS.items():
        # Take the hand values, ln 2 R C
        capacitance = SWITCHED["c_out"] + fanout * SWITCHED["c_in"]
        rise = math.log(2) * r_up * capacitance * 1e12
        fall = math.log(2) * r_down * capacitance * 1e12
        assert found[f"{load}_rise_ps"] == pytest.approx(rise, abs=0.5)
        assert found[f"{load}_fall_ps"] == pytest.approx(fall, abs=0.5)

        # Check the picks against the printed edges
        edges = found[f"{load}_rise_ps"], found[f"{load}_fall_ps"]
        assert found[f"{load}_delay_ps"] == pytest.approx(max(edges), abs=1e-3)
        assert found[f"{load}_delay_ps"] == pytest.approx(max(rise, fall), abs=0.5)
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

def test_kit_buffer_area():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    result = area("sg13g2_buf_4")
    assert result.returncode == 0
    assert figures(result.stdout) == {"width_um": 3.84, "area_um2": pytest.approx(14.5152, abs=1e-6)}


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
