"""Device sizes from a cell netlist"""

import re
from dataclasses import dataclass, field

from .. import schematic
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


def convert(path, entry):
    """One device of the subckt with its sizes in nm."""
    kind = MODELS.get(entry.model)
    if kind is None:
        raise NetlistError(f"{path}: {entry.name} is a {entry.model} that the layout cannot draw")
    terminals = TERMINALS[kind]
    if len(entry.nodes) != len(terminals):
        raise NetlistError(f"{path}: {entry.name} has {len(entry.nodes)} nodes, a {entry.model} has {len(terminals)}")
    params = {key.lower(): value for key, value in entry.params.items()}
    try:
        device = Device(
            name=entry.name.upper(),
            kind=kind,
            nets=dict(zip(terminals, entry.nodes)),
            w=round(number(params["w"]) * 1e9),
            l=round(number(params["l"]) * 1e9),
            ng=round(number(params.get("ng", "1"))),
            m=round(number(params.get("m", "1"))),
            params=params,
        )
    except (KeyError, ValueError) as error:
        raise NetlistError(f"{path}: {entry.name} has no readable size ({error})") from None
    if device.m != 1:
        raise NetlistError(f"{path}: {device.name} has m={device.m}; draw it as fingers (ng) instead")
    if device.ng < 1:
        raise NetlistError(f"{path}: {device.name} has ng={device.ng}")
    return device


def read(path, cell):
    """Ports and devices of one .subckt, sizes in nm."""
    try:
        subckt = schematic.read(path, cell)
    except schematic.NetlistError as error:
        raise NetlistError(str(error)) from None
    devices = {}
    for entry in subckt.devices.values():
        device = convert(path, entry)
        devices[device.name] = device
    return subckt.ports, devices
