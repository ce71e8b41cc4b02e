"""Netlists from the xschem schematics."""

import dataclasses
import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import kit


class NetlistError(kit.KitError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    devices: dict


def schematic_path(cell):
    return kit.ROOT / "cells" / cell / f"{cell}.sch"


def netlist(cell, out_dir=None, source=None):
    """Netlist one cell as a .subckt with xschem in batch mode and return the path."""
    source = Path(source or schematic_path(cell))
    if not source.is_file():
        raise NetlistError(f"{cell}: no schematic at {source}")
    rcfile = kit.xschemrc()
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
        "--rcfile", str(rcfile),
        "--tcl", "set undo_type memory; set top_is_subckt 1; set spiceprefix 1",
        "-o", str(out_dir), "-N", target.name, str(source),
    ]
    try:
        result = subprocess.run(command, cwd=out_dir, env=env, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise NetlistError(f"{cell}: xschem is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NetlistError(f"{cell}: xschem did not finish within 120 s") from None
    if result.returncode or not target.is_file():
        raise NetlistError(f"{cell}: xschem exited {result.returncode} with no netlist\n{result.stderr[-2000:]}")
    read(target, cell)
    return target


def read(path, cell):
    """The .subckt of cell in a netlist; it must have ports and devices."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{cell}: no netlist at {path}")
    lines = _joined(path.read_text(errors="replace"))
    start = next((n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)), None)
    if start is None:
        raise NetlistError(f"{cell}: {path} holds no .subckt {cell}")
    ports = lines[start].split()[2:]
    devices = {}
    for line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            break
        if line.startswith("*") or not line.strip():
            continue
        words = line.split()
        if not re.match(r"[xmrc]", words[0], re.I):
            raise NetlistError(f"{cell}: unexpected line in {path}: {line[:80]}")
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        positional = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = Device(words[0], positional[:-1], positional[-1].lower(), params)
    else:
        raise NetlistError(f"{cell}: the .subckt in {path} has no .ends")
    if not ports:
        raise NetlistError(f"{cell}: the .subckt in {path} has no ports")
    if not devices:
        raise NetlistError(f"{cell}: the .subckt in {path} has no devices")
    return Subckt(cell, ports, devices)


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines
