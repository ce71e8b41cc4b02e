"""Netlists from the xschem schematics."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import kit


class NetlistError(RuntimeError):
    pass


def schematic_path(cell):
    return kit.ROOT / "cells" / cell / f"{cell}.sch"


def netlist(cell, out_dir=None):
    """Netlist one cell as a .subckt with xschem in batch mode and return the path."""
    source = schematic_path(cell)
    if not source.is_file():
        raise NetlistError(f"{cell}: no schematic at {source}")
    out_dir = Path(out_dir or kit.BUILD / "netlist")
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    target.unlink(missing_ok=True)

    # Give xschem a HOME of its own, because it exits with no netlist where HOME has no .xschem
    home = Path(tempfile.mkdtemp(prefix=f"xschem-{cell}-"))
    (home / ".xschem").mkdir()
    env = dict(os.environ, HOME=str(home), PWD=str(out_dir))
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(kit.xschemrc()),
        "--tcl", "set undo_type memory; set top_is_subckt 1; set spiceprefix 1",
        "-o", str(out_dir), "-N", target.name, str(source),
    ]
    result = subprocess.run(command, cwd=out_dir, env=env, capture_output=True, text=True, timeout=120)
    if result.returncode or not target.is_file():
        raise NetlistError(f"{cell}: xschem exited {result.returncode} with no netlist\n{result.stderr[-2000:]}")
    if not re.search(rf"^\.subckt\s+{cell}\s", target.read_text(), re.I | re.M):
        raise NetlistError(f"{cell}: the netlist holds no .subckt {cell}")
    return target
