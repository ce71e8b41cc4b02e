"""Shared test fixtures."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from plisk import layout

LAYOUT_CASES = Path(__file__).parent / "cases" / "layout"


@pytest.fixture(scope="session")
def built_buffer(tmp_path_factory):
    """GDS and LEF of plk_cmlbuf_1, built once from the committed test netlist."""
    out = tmp_path_factory.mktemp("buffer")
    print(f"building plk_cmlbuf_1 into {out}", flush=True)
    return layout.build("plk_cmlbuf_1", LAYOUT_CASES / "plk_cmlbuf_1.spice", out)


FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def figures(text):
    """Every 'name = number' line of a bench's output; a name printed without a number is left out."""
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


def post_script(script, *arguments, folder=None):
    """Run a bench's post script as signoff does, from the project root, and return its result."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    print(f"{script.name} {' '.join(arguments)} (SIGNOFF_DIR={folder})", flush=True)
    result = subprocess.run([sys.executable, str(script), *arguments], cwd=script.parent.parent, env=environment,
                            capture_output=True, text=True)
    print(f"exit {result.returncode}: {(result.stdout + result.stderr).strip()}", flush=True)
    return result
