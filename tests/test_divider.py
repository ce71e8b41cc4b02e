"""Divider benches and their post script"""

import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from conftest import figures, post_script

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
SCRIPT = BENCHES / "divider.py"
CASES = Path(__file__).parent / "cases" / "divider"
STANDINS = Path(__file__).parent / "cases" / "benches"

sys.path.insert(0, str(BENCHES))
import divider  # noqa: E402


def limit(row, bound):
    specification = tomllib.loads((ROOT / "signoff" / "plisk.limits.toml").read_text())
    return next(spec[bound] for spec in specification["spec"] if spec["name"] == row)


def post(*arguments, folder=None):
    return post_script(SCRIPT, *arguments, folder=folder)


def run_folder(tmp_path, sof="sof_steady.txt", clocks=None, kind="divides"):
    """Run folder with one case file a clock, every clock dividing unless clocks names another case."""
    clocks = clocks or {}
    shutil.copy(CASES / sof, tmp_path / "divider_sof.txt")
    for ghz in divider.CLOCKS_GHZ:
        case = clocks.get(ghz, kind)
        if case is not None:
            shutil.copy(CASES / f"{case}_{ghz}ghz.txt", tmp_path / f"divider_{ghz}ghz.txt")
    return tmp_path


def measured(tmp_path, *arguments, **cases):
    result = post(*arguments, str(run_folder(tmp_path, **cases)))
    assert result.returncode == 0
    return figures(result.stdout), result


# Steady ring

@pytest.mark.parametrize("case, ghz", [("sof_steady.txt", 1.37), ("sof_fast.txt", 3.9)])
def test_steady_ring_frequency_and_transform(tmp_path, case, ghz):
    found, _ = measured(tmp_path, sof=case)
    assert found["sof_ghz"] == pytest.approx(ghz, rel=1e-3)
    assert found["sof_fft_ghz"] == pytest.approx(found["sof_ghz"], rel=0.02)
    assert found["sof_swing_mv"] == pytest.approx(300, abs=0.5)
    assert found["sof_least_swing_mv"] == pytest.approx(300, abs=0.5)


# Decaying ring

def test_decayed_ring_is_no_oscillation(tmp_path):
    # Its crossings still read the ring's 4.2 GHz
    found, result = measured(tmp_path, sof="sof_decayed.txt")
    assert "sof_ghz" not in found
    assert "sof_fft_ghz" not in found
    assert re.search(r"^sof_ghz = $", result.stdout, re.MULTILINE)
    assert "crossings read 4.2 GHz" in result.stderr
    assert found["sof_swing_mv"] < 1


def test_fading_ring_is_no_oscillation(tmp_path):
    # The window swings 220 mV, which holds the swing row, while its last periods fall to about 110 mV
    found, _ = measured(tmp_path, sof="sof_fading.txt")
    minimum = limit("divider_sof_swing", "min")
    assert minimum <= found["sof_swing_mv"] <= 220
    assert 100 < found["sof_least_swing_mv"] < minimum
    assert "sof_ghz" not in found


def test_growing_ring_is_no_oscillation(tmp_path):
    # The least period is the first here and the last in the fading ring
    found, _ = measured(tmp_path, sof="sof_growing.txt")
    minimum = limit("divider_sof_swing", "min")
    assert found["sof_swing_mv"] >= minimum
    assert 100 <= found["sof_least_swing_mv"] < minimum
    assert "sof_ghz" not in found


def test_flat_output_is_no_oscillation(tmp_path):
    found, result = measured(tmp_path, sof="sof_flat.txt")
    assert found["sof_swing_mv"] == 0
    assert "sof_ghz" not in found
    assert "sof_least_swing_mv = \n" in result.stdout


# Swing that the frequency needs

def test_swing_condition_is_the_row_limit():
    assert divider.SOF_SWING_MV == limit("divider_sof_swing", "min")


@pytest.mark.parametrize("case, swing, holds", [("sof_under.txt", 148, False), ("sof_over.txt", 152, True)])
def test_ring_just_either_side_of_150_mv(tmp_path, case, swing, holds):
    found, _ = measured(tmp_path, sof=case)
    assert found["sof_least_swing_mv"] == pytest.approx(swing, abs=0.05)
    assert ("sof_ghz" in found) == holds
    if holds:
        assert found["sof_ghz"] == pytest.approx(1.37, rel=1e-3)


# Highest input clock

def test_fmax_below_the_first_stuck_clock(tmp_path):
    found, _ = measured(tmp_path, clocks={10: "stuck", 12: "stuck"})
    assert found["fmax_ghz"] == 8
    assert found["fmax_ratio_8ghz"] == pytest.approx(2, abs=1e-3)
    assert found["fmax_swing_8ghz_mv"] == pytest.approx(300, abs=0.01)
    assert found["fmax_swing_10ghz_mv"] == 0
    assert "fmax_ratio_10ghz" not in found


@pytest.mark.parametrize("case, swing, fmax", [("swing240", 240, 4), ("swing260", 260, 5)])
def test_fmax_swing_just_either_side_of_250_mv(tmp_path, case, swing, fmax):
    found, _ = measured(tmp_path, clocks={5: case, 6: "swing240"})
    assert found["fmax_swing_5ghz_mv"] == pytest.approx(swing, abs=0.01)
    assert found["fmax_ratio_5ghz"] == pytest.approx(2, abs=1e-3)
    assert found["fmax_ghz"] == fmax


@pytest.mark.parametrize("case, ratio", [("input_rate", 1), ("quarter", 4)])
def test_fmax_needs_half_the_input_rate(tmp_path, case, ratio):
    found, _ = measured(tmp_path, clocks={5: case})
    assert found["fmax_ratio_5ghz"] == pytest.approx(ratio, abs=1e-3)
    assert found["fmax_swing_5ghz_mv"] == pytest.approx(300, abs=0.01)
    assert found["fmax_ghz"] == 4


@pytest.mark.parametrize("failing, fmax", [(5, 4), (6, 5)])
def test_fmax_stops_at_the_first_failure(tmp_path, failing, fmax):
    # A clock that passes above the first failure does not count
    found, _ = measured(tmp_path, clocks={failing: "swing240", 12: "stuck"})
    assert found["fmax_ghz"] == fmax


@pytest.mark.parametrize("case, fmax, reason", [
    ("shift8", 5, "passes"),
    ("shift12", 4, "Q holds for"),
    ("stops", 4, "Q stops toggling at an end of the window"),
    ("clock101", 5, "passes"),
    ("clock103", 4, "the clock at the latches runs at 5.15 GHz"),
])
def test_fmax_toggle_and_clock_tolerances(tmp_path, case, fmax, reason):
    # One toggle of Q moved by 8 or 12% of a period, against 10%, and the clock 1 or 3% fast, against 2%
    found, result = measured(tmp_path, clocks={5: case, 6: "swing240"})
    assert f"at 5 GHz Q swings 300.0 mV and divides by 2.000: {reason}" in result.stderr
    if case == "shift12":
        assert re.search(r"Q holds for (0\.88|1\.12) input periods between toggles", result.stderr)
    assert found["fmax_ghz"] == fmax


def test_fmax_needs_no_run_past_the_first_failure(tmp_path):
    # The CML deck stops after the first clock under 250 mV
    found, result = measured(tmp_path, clocks={5: "swing240", 6: None, 8: None, 10: None, 12: None})
    assert found["fmax_ghz"] == 4
    assert "fmax_swing_5ghz_mv" in found
    assert "fmax_swing_6ghz_mv" not in result.stdout


def test_fmax_fails_without_the_clock_at_the_latches(tmp_path):
    found, result = measured(tmp_path, clocks={5: "no_clock"})
    assert "the clock at the latches rises in 0 of 8 periods" in result.stderr
    assert found["fmax_ghz"] == 4


@pytest.mark.parametrize("clocks", [{1: "swing240"}, {}])
def test_no_fmax_where_the_list_does_not_bracket_it(tmp_path, clocks):
    # The first clock fails, or the last still passes
    found, result = measured(tmp_path, clocks=clocks)
    assert "fmax_ghz" not in found
    assert re.search(r"^fmax_ghz = $", result.stdout, re.MULTILINE)


# Inputs that must fail

@pytest.mark.parametrize("case, reason", [
    ("sof_missing.txt", "no such file"),
    ("sof_empty.txt", "empty"),
    ("sof_garbled.txt", "line 301 does not parse"),
    ("sof_header.txt", "header 'time v(q1) v(q1_n)'"),
    ("sof_short.txt", "the run spans 0 to 22 ns"),
    ("sof_one_period.txt", "fewer than two whole periods"),
])
def test_unreadable_self_oscillation_fails(tmp_path, case, reason):
    run_folder(tmp_path)
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / "divider_sof.txt")
    else:
        (tmp_path / "divider_sof.txt").unlink()
    result = post(str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


@pytest.mark.parametrize("clocks, reason", [
    ({6: None}, "divider_6ghz.txt: no such file"),
    ({6: "short"}, "ends after 12.3 input periods, not 16"),
])
def test_missing_or_short_clock_run_fails(tmp_path, clocks, reason):
    result = post(str(run_folder(tmp_path, clocks=clocks)))
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


def test_cml_files_fail_in_cmos_mode(tmp_path):
    result = post("--cmos", str(run_folder(tmp_path)))
    assert result.returncode != 0
    assert "is not 'time v(q2) v(vdd)'" in result.stderr


def test_reads_the_run_folder(tmp_path):
    run_folder(tmp_path)
    result = post(folder=tmp_path)
    assert figures(result.stdout)["sof_ghz"] == pytest.approx(1.37, rel=1e-3)


def test_no_run_folder_fails():
    result = post()
    assert result.returncode != 0
    assert result.stdout == ""


# CMOS levels

def test_cmos_ring_and_clock(tmp_path):
    found, _ = measured(tmp_path, "--cmos", sof="cmos_sof_ring.txt", kind="cmos_divides", clocks={4: "cmos_weak"})
    assert found["sof_ghz"] == pytest.approx(0.9, rel=1e-3)
    assert found["sof_fft_ghz"] == pytest.approx(0.9, rel=0.02)
    assert found["sof_swing_mv"] == pytest.approx(1200, abs=1)

    # Q of 0.79 VDD misses 0.8 VDD at 4 GHz
    assert found["fmax_swing_3ghz_mv"] == pytest.approx(1200, abs=0.01)
    assert found["fmax_swing_4ghz_mv"] == pytest.approx(948, abs=0.01)
    assert found["fmax_ghz"] == 3


def test_cmos_swing_just_over_its_share_of_vdd(tmp_path):
    found, _ = measured(tmp_path, "--cmos", sof="cmos_sof_ring.txt", kind="cmos_divides", clocks={4: "cmos_strong"})
    assert found["fmax_swing_4ghz_mv"] == pytest.approx(972, abs=0.01)
    assert "fmax_ghz" not in found


# Decks against the script

@pytest.mark.parametrize("bench", ["divider", "sg13g2_dlhq_1_divider"])
def test_deck_runs_the_clocks_of_the_script(bench):
    deck = (BENCHES / f"{bench}.sp").read_text()
    listed = re.search(r"^set clocks = \(([^)]*)\)", deck, re.MULTILINE).group(1).split()
    assert tuple(int(ghz) for ghz in listed) == divider.CLOCKS_GHZ
    stop = float(re.search(r"^\s*let stop = (\S+)\*period", deck, re.MULTILINE).group(1))
    assert divider.PERIODS <= stop < divider.PERIODS + 1
    stop = float(re.search(r"^tran \d+p (\S+)n$", deck, re.MULTILINE).group(1))
    assert stop * 1e-9 >= divider.SOF_STOP


# Decks end to end on stand-in cells

def simulate(bench, folder, header):
    """Run a bench deck with header lines after its title, as signoff does, then its post script."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, *body = (BENCHES / f"{bench}.sp").read_text().splitlines()
    (folder / f"{bench}.sp").write_text("\n".join([title, *header, *body, ""]))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"{bench}: ngspice with {header}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode:
        pytest.fail(f"ngspice exited {result.returncode} on {bench}:\n{(result.stdout + result.stderr)[-2000:]}")


def cml_standins(**parameters):
    values = {"vdd": 1.2, "replica_ua": 200, "tail_ua": 200, "load": 1500, "cap": 50e-15, "vt": 0.1, **parameters}
    header = [f".param {name}={value}" for name, value in values.items()]
    header += [f".include {STANDINS / 'bias_fixed.sp'}", f".include {STANDINS / 'cmlbuf_rc.sp'}",
               f".include {CASES / 'cmllat_tanh.sp'}"]
    return header, values


def test_divider_deck_end_to_end(tmp_path):
    header, values = cml_standins()
    simulate("divider", tmp_path, header)
    found = figures(post(folder=tmp_path).stdout)

    # The ring holds where the describing-function gain of each pair is 1, at 1 / (2 pi R C)
    hand = 1 / (2 * math.pi * values["load"] * values["cap"]) / 1e9
    print(f"stand-in ring {found['sof_ghz']:.4g} GHz, 1 / (2 pi R C) {hand:.4g} GHz", flush=True)
    assert found["sof_ghz"] == pytest.approx(hand, rel=0.05)
    assert found["sof_fft_ghz"] == pytest.approx(found["sof_ghz"], rel=0.02)

    # A fully switched latch swings its tail current times its load
    assert found["fmax_swing_1ghz_mv"] == pytest.approx(values["tail_ua"] * values["load"] / 1000, rel=0.01)
    assert found["fmax_ratio_1ghz"] == pytest.approx(2, abs=1e-3)
    assert found["fmax_ghz"] in divider.CLOCKS_GHZ


def test_divider_deck_decaying_ring(tmp_path):
    # A quad gain of 0.98 at balance leaves about 0.5% of the kick at 20 ns, still crossing at its own rate
    header, values = cml_standins(vt=0.153)
    simulate("divider", tmp_path, header)
    result = post(folder=tmp_path)
    found = figures(result.stdout)
    assert "sof_ghz" not in found
    assert found["sof_swing_mv"] < limit("divider_sof_swing", "min")

    # Its crossings read the small-signal rate, the gain over 2 pi R C
    crossing = float(re.search(r"crossings read (\S+) GHz", result.stderr).group(1))
    gain = values["load"] * values["tail_ua"] * 1e-6 / (2 * values["vt"])
    hand = gain / (2 * math.pi * values["load"] * values["cap"]) / 1e9
    print(f"stand-in decaying ring crosses at {crossing:.4g} GHz, gain {gain:.3f}, hand {hand:.4g} GHz", flush=True)
    assert crossing == pytest.approx(hand, rel=0.02)


def test_kit_divider_deck_end_to_end(tmp_path):
    header = [".param vdd=1.2", f".include {STANDINS / 'kitbuf_follow.sp'}", f".include {CASES / 'kit_tanh.sp'}"]
    simulate("sg13g2_dlhq_1_divider", tmp_path, header)
    result = post("--cmos", folder=tmp_path)
    found = figures(result.stdout)
    assert result.returncode == 0
    assert found["sof_fft_ghz"] == pytest.approx(found["sof_ghz"], rel=0.02)
    assert found["fmax_swing_1ghz_mv"] == pytest.approx(1200, rel=0.01)
    assert found["fmax_ratio_1ghz"] == pytest.approx(2, abs=1e-3)
