"""Kit paths and corners."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

CELLS = ["plk_bias_1", "plk_cmlbuf_1"]

CORNERS = {
    "typ": {"mos": "mos_tt", "res": "res_typ", "vdd": 1.20, "temp": 25},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "vdd": 1.08, "temp": 125},
}

ROW_HEIGHT = 3.78
SITE_WIDTH = 0.48


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under {root}")
    return kit


def tech(*parts):
    return pdk_root().joinpath("libs.tech", *parts)


def ref(*parts):
    return pdk_root().joinpath("libs.ref", *parts)


def stdcell_gds():
    return ref("sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def xschemrc():
    return tech("xschem", "xschemrc")


def ngspice_models():
    return tech("ngspice", "models")
