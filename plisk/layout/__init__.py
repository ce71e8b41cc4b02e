"""Layout generators"""

from pathlib import Path

from .. import kit
from . import bias, c2d, cmlbuf, cmllat, d2c, netlist
from .draw import kit_frame

GENERATORS = {module.CELL: module for module in (bias, cmlbuf, cmllat, c2d, d2c)}


class LayoutError(kit.KitError):
    pass


def generate(cell, netlist_path):
    """Canvas, width, finger rows and ports of one cell, drawn from its netlist."""
    if cell not in GENERATORS:
        raise kit.KitError(f"no layout generator for {cell}")
    ports, devices = netlist.read(netlist_path, cell)
    try:
        canvas, width, rows = GENERATORS[cell].draw(devices, kit_frame())
    except (KeyError, ValueError) as error:
        raise LayoutError(f"{cell}: {error}") from None
    return canvas, width, rows, ports


def build(cell, netlist_path, out=None):
    """Write build/gds/CELL.gds and build/lef/CELL.lef."""
    from .. import lef

    out = Path(out or kit.BUILD)
    gds = out / "gds" / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    canvas, width, rows, ports = generate(cell, netlist_path)
    canvas.write(gds)
    lef_path = out / "lef" / f"{cell}.lef"
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(lef.write(gds, cell, GENERATORS[cell].DIRECTIONS, ports))
    print(f"  {gds}: {width / 1000:.2f} um wide", flush=True)
    return gds, lef_path
