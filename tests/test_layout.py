"""Layout generator tests"""

from pathlib import Path

import klayout.db as db
import pytest

from plisk import frame, layout
from plisk.layout import contacts, netlist
from plisk.layout.rules import diffusion_contacts, finger_count, gate_contacts

CASES = Path(__file__).parent / "cases" / "layout"
SITE = 480
SUPPLIES = ("VDD", "VSS")


def build(cell, out):
    print(f"building {cell} into {out}", flush=True)
    return layout.build(cell, CASES / f"{cell}.spice", out)


@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    gds, lef = build("plk_cmlbuf_1", tmp_path_factory.mktemp("cmlbuf"))
    return gds


def pins(gds, cell):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    found = {}
    for pin_layer, text_layer in (((8, 2), (8, 25)), ((10, 2), (10, 25))):
        labels = [shape.text for shape in top.shapes(ly.layer(*text_layer)).each()]
        for shape in top.shapes(ly.layer(*pin_layer)).each():
            box = shape.bbox()
            for text in labels:
                if box.contains(text.trans.disp.to_p()):
                    found.setdefault(text.string, []).append(box)
    return found


def test_buffer_frame(buffer):
    print("checking the row frame", flush=True)
    assert frame.check(buffer, "plk_cmlbuf_1") == []


def test_buffer_contacts(buffer):
    print("counting contacts", flush=True)
    assert contacts.check(buffer, "plk_cmlbuf_1") == []


def test_buffer_width_on_site_grid(buffer):
    ly = db.Layout()
    ly.read(str(buffer))
    box = db.Region(ly.cell("plk_cmlbuf_1").begin_shapes_rec(ly.layer(189, 4))).bbox()
    print(f"width {box.width()} nm", flush=True)
    assert box.width() % SITE == 0 and box.width() > 0


def test_buffer_pins_on_grid(buffer):
    found = pins(buffer, "plk_cmlbuf_1")
    assert set(found) == {"A", "A_N", "X", "X_N", "VBN", "VDD", "VSS"}
    for name, boxes in found.items():
        if name in SUPPLIES:
            continue
        for box in boxes:
            print(f"{name} at x = {box.center().x} nm", flush=True)
            assert box.center().x % SITE == 0, f"{name} is off the {SITE} nm grid"


@pytest.mark.xfail(strict=True, reason="plk_bias_1 has no layout generator yet")
def test_bias_builds(tmp_path):
    gds, lef = build("plk_bias_1", tmp_path)
    assert frame.check(gds, "plk_bias_1") == []
    assert contacts.check(gds, "plk_bias_1") == []


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(Exception):
        layout.build("nokit_cell", CASES / "plk_cmlbuf_1.spice", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        layout.build("plk_cmlbuf_1", tmp_path / "none.spice", tmp_path)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "plk_cmlbuf_1.spice"
    text = (CASES / "plk_cmlbuf_1.spice").read_text().replace("w=7.02u l=0.13u ng=6", "w=wide l=0.13u ng=6")
    path.write_text(text)
    with pytest.raises(netlist.NetlistError):
        layout.build("plk_cmlbuf_1", path, tmp_path)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A VSS\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read(path, "plk_cmlbuf_1")


def test_diffusion_contacts_at_the_limit():
    # Three contacts need 3 x 0.16 + 2 x 0.18 + 2 x 0.07 = 0.98 um
    assert diffusion_contacts(980) == 3
    assert diffusion_contacts(975) == 2
    assert diffusion_contacts(300) == 1
    assert diffusion_contacts(295) == 0


def test_gate_contacts():
    assert gate_contacts(130) == 2
    assert gate_contacts(300) == 3


def test_finger_count_folds_wide_fingers():
    assert finger_count(4800, 4, 835) == (6, 800)
    assert finger_count(4800, 4, 1200) == (4, 1200)
    assert finger_count(4800, 4, 1195) == (6, 800)
