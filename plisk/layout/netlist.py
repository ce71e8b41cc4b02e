"""Device sizes from a cell netlist"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import KitError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}
TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "rppd": ("p", "m", "b")}


class NetlistError(KitError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nets: dict
    w: int
    l: int
    ng: int = 1
    m: int = 1
    params: dict = field(default_factory=dict)


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().strip("'\"").lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read(path, cell):
    """Ports and devices of one .subckt, sizes in nm."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no netlist")
    ports = None
    devices = {}
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if ports is None:
            continue
        if head == ".ends":
            break
        if not head.startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = nodes[-1] if nodes else ""
        kind = MODELS.get(model)
        if kind is None:
            raise NetlistError(f"{path}: {words[0]} is a {model or 'device'} that the layout cannot draw")
        terminals = TERMINALS[kind]
        if len(nodes) - 1 != len(terminals):
            raise NetlistError(f"{path}: {words[0]} has {len(nodes) - 1} nodes, a {model} has {len(terminals)}")
        params = {key.lower(): value for key, value in params.items()}
        try:
            device = Device(
                name=words[0].upper(),
                kind=kind,
                nets=dict(zip(terminals, nodes[:-1])),
                w=round(number(params["w"]) * 1e9),
                l=round(number(params["l"]) * 1e9),
                ng=round(number(params.get("ng", "1"))),
                m=round(number(params.get("m", "1"))),
                params=params,
            )
        except (KeyError, ValueError) as error:
            raise NetlistError(f"{path}: {words[0]} has no readable size ({error})") from None
        if device.m != 1:
            raise NetlistError(f"{path}: {device.name} has m={device.m}; draw it as fingers (ng) instead")
        devices[device.name] = device
    if ports is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    return ports, devices
