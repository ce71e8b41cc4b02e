"""Duty cycle script"""

import shutil
import tomllib
from pathlib import Path

import pytest
from conftest import figures, post_script

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches" / "duty.py"
CASES = Path(__file__).parent / "cases" / "duty"


def duty(*arguments, folder=None):
    return post_script(SCRIPT, *arguments, folder=folder)


def limits():
    specification = tomllib.loads((ROOT / "signoff" / "plisk.limits.toml").read_text())
    row = next(spec for spec in specification["spec"] if spec["name"] == "plk_d2c_1_duty")
    return row["min"], row["max"]


# Crossings

@pytest.mark.parametrize("case, expected", [("high_long.txt", 65.0), ("low_long.txt", 35.0)])
def test_longer_phase_in_either_order(case, expected):
    result = duty(str(CASES / case))
    assert result.returncode == 0
    assert figures(result.stdout)["duty_pct"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("case, expected", [("just_low.txt", 39.8), ("just_high.txt", 60.2)])
def test_just_past_each_limit(case, expected):
    result = duty(str(CASES / case))
    value = figures(result.stdout)["duty_pct"]
    assert value == pytest.approx(expected, abs=1e-4)
    low, high = limits()
    assert not low <= value <= high


# Second measurement

def test_average_agrees_with_crossings():
    # A swapped sense would read 35% against 65%
    found = figures(duty(str(CASES / "high_long.txt")).stdout)
    assert found["duty_average_pct"] == pytest.approx(found["duty_pct"], abs=0.1)


# Run folder

def test_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "low_long.txt", tmp_path / "duty.txt")
    result = duty(folder=tmp_path)
    assert figures(result.stdout)["duty_pct"] == pytest.approx(35.0, abs=1e-3)


# No clock, no figure

@pytest.mark.parametrize("case, reason", [
    ("flat.txt", "never crosses"),
    ("one_period.txt", "fewer than two whole periods"),
    ("garbled.txt", "does not parse"),
    ("empty.txt", "empty"),
    ("missing.txt", "no such file"),
])
def test_no_duty_without_a_clock(case, reason):
    result = duty(str(CASES / case))
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


def test_no_run_folder_fails():
    result = duty()
    assert result.returncode != 0
    assert result.stdout == ""
