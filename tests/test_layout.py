"""Layout generator tests"""

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from plisk import frame, layout
from plisk.layout import contacts, netlist
from plisk.layout.draw import (Canvas, CmosColumn, FingerRow, bridges_clash, draw_frame, kit_frame, nmos_band,
                               pmos_band, side_margin)
from plisk.layout.netlist import Device
from plisk.layout.rules import diffusion_contacts, fingers, gate_contacts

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


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    gds, lef = build("plk_bias_1", tmp_path_factory.mktemp("bias"))
    return gds


def edited(tmp_path, cell, old, new):
    """Copy of a test netlist with one device line changed."""
    text = (CASES / f"{cell}.spice").read_text()
    assert old in text
    path = tmp_path / f"{cell}.spice"
    path.write_text(text.replace(old, new))
    return path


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
    assert frame.check(buffer, "plk_cmlbuf_1", layout.GENERATORS["plk_cmlbuf_1"].FRAME) == []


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


def units_drawn(rows):
    """Fingers of each schematic device as drawn, a device in two rows counted over both."""
    drawn = {}
    for name, placed in rows.items():
        parts = placed if isinstance(placed, tuple) else (placed,)
        drawn[name] = sum(len(part.units) * 2 for part in parts)
    return drawn


def test_frames_as_declared():
    assert layout.GENERATORS["plk_cmlbuf_1"].FRAME == "compact"
    assert layout.GENERATORS["plk_cmllat_1"].FRAME == "compact"
    assert layout.GENERATORS["plk_bias_1"].FRAME == "full"


def test_buffer_fingers_equal_the_schematic():
    drawn = units_drawn(layout.generate("plk_cmlbuf_1", CASES / "plk_cmlbuf_1.spice")[2])
    print(drawn, flush=True)
    ports, devices = netlist.read(CASES / "plk_cmlbuf_1.spice", "plk_cmlbuf_1")
    for name, count in drawn.items():
        assert count == sum(devices[part].ng for part in name.split("/")), name


def test_buffer_tail_rows_share_their_bridges(buffer):
    # Each mirrored tail unit stands on a lower unit's bridge, so four gates share three contacts
    rows = layout.generate("plk_cmlbuf_1", CASES / "plk_cmlbuf_1.spice")[2]
    lower, upper = rows["XM4"]
    shared = [finger for finger in contacts.fingers(buffer, "plk_cmlbuf_1") if finger.length == lower.length
              and finger.expected["gate"] == gate_contacts(lower.length) / 4]
    print(f"{len(shared)} tail gates on shared bridges, {len(upper.units)} mirrored units", flush=True)
    assert len(shared) == 4 * len(upper.units) > 0
    assert [upper.inner(index) for index in range(len(upper.units))] == \
        [lower.inner(index) for index in range(len(upper.units))]


@pytest.mark.parametrize("wells, holds", [
    ((620, 10000 - 620, 3390), True),
    ((615, 10000 - 620, 3390), False),
    ((620, 10000 - 615, 3390), False),
    ((620, 10000 - 620, 3395), False),
])
def test_compact_frame_bands_at_the_limit(wells, holds):
    canvas = Canvas("plk_frame_1")
    if holds:
        draw_frame(canvas, kit_frame(), 10000, wells=wells)
        return
    with pytest.raises(ValueError, match="NW.a or NW.e"):
        draw_frame(canvas, kit_frame(), 10000, wells=wells)


def test_bias_frame(bias):
    print("checking the row frame of plk_bias_1", flush=True)
    assert frame.check(bias, "plk_bias_1", layout.GENERATORS["plk_bias_1"].FRAME) == []


def test_bias_contacts(bias):
    print("counting contacts of plk_bias_1", flush=True)
    assert contacts.check(bias, "plk_bias_1") == []


def test_bias_pins_and_rt_label(bias):
    found = pins(bias, "plk_bias_1")
    assert set(found) == {"VBN", "VDD", "VSS"}
    for box in found["VBN"]:
        print(f"VBN at x = {box.center().x} nm, {box.width()} by {box.height()} nm", flush=True)
        assert box.center().x % SITE == 0 and box.height() > box.width()
    ly = db.Layout()
    ly.read(str(bias))
    labels = [shape.text.string for shape in ly.cell("plk_bias_1").shapes(ly.layer(10, 25)).each() if shape.is_text()]
    assert "rt" in labels


def test_bias_fingers_equal_the_schematic(bias):
    drawn = units_drawn(layout.generate("plk_bias_1", CASES / "plk_bias_1.spice")[2])
    print(drawn, flush=True)
    ports, devices = netlist.read(CASES / "plk_bias_1.spice", "plk_bias_1")
    for name, count in drawn.items():
        expected = sum(devices[part].ng for part in name.split("/"))
        assert count == expected, name


@pytest.mark.parametrize("old, new, words", [
    ("w=19.8u l=0.3u ng=22", "w=19.8u l=0.3u ng=18", ("XM3", "largest finger is 0.960 um")),
    ("w=8.0u l=0.5u ng=10", "w=8.0u l=0.5u ng=8", ("XM6", "0.860 um")),
    ("w=8.0u l=0.5u ng=10", "w=8.0u l=0.5u ng=6", ("XM6", "PMOS band, whose largest finger is 1.240 um")),
])
def test_finger_too_wide_fails(tmp_path, old, new, words):
    path = edited(tmp_path, "plk_bias_1", old, new)
    with pytest.raises(layout.LayoutError) as error:
        layout.build("plk_bias_1", path, tmp_path)
    print(error.value, flush=True)
    assert all(word in str(error.value) for word in words)


@pytest.mark.parametrize("cell, old, new, words", [
    ("plk_bias_1", "XM7 VBN amp VDD VDD sg13_lv_pmos w=8.0u", "XM7 VBN amp VDD VDD sg13_lv_pmos w=7.0u",
     "XM6 and XM7 must be equal"),
    ("plk_cmlbuf_1", "XR1 VDD X VSS rppd w=0.5e-6 l=3.0e-6", "XR1 VDD X VSS rppd w=0.5e-6 l=6.0e-6",
     "no place above the pair"),
    ("plk_cmlbuf_1", "w=19.8u l=0.3u ng=22", "w=5.4u l=0.3u ng=6", "none beside the series device"),
    ("plk_cmlbuf_1", "w=19.8u l=0.3u ng=22", "w=19.8u l=0.3u ng=18", "XM4: .* ng = 22 would fit"),
    ("plk_c2d_1", "XP1 ab A VDD VDD sg13_lv_pmos w=1.12u", "XP1 ab A VDD VDD sg13_lv_pmos w=1.3u",
     "XP1: a finger of 1.300 um does not fit the PMOS band"),
    ("plk_c2d_1", "XN3 A VDD ad VSS sg13_lv_nmos w=0.74u", "XN3 A VDD ad VSS sg13_lv_nmos w=0.96u",
     "XN3/XP3: .* no room for two"),
    ("plk_c2d_1", "w=19.8u l=0.3u ng=22", "w=19.8u l=0.3u ng=18", "XM4: .* ng = 22 would fit"),
    ("plk_c2d_1", "XM2 X gate_n src VSS sg13_lv_nmos w=1.8u", "XM2 X gate_n src VSS sg13_lv_nmos w=2.0u",
     "XM1 and XM2 must be equal"),
    ("plk_d2c_1", "w=4.0u l=0.13u ng=4", "w=4.4u l=0.13u ng=4",
     "XM5, XM6: fingers of 1.100 um reach the tail's gate bridges below; "
     "the largest mirror finger over them is 1.000 um"),
    ("plk_d2c_1", "w=19.8u l=0.3u ng=22", "w=19.8u l=0.3u ng=18", "XM4: .* ng = 22 would fit"),
    ("plk_d2c_1", "w=1.48u l=0.13u ng=2", "w=1.48u l=0.13u ng=4",
     "XN2: ng = 4, and a CMOS column draws one or two fingers"),
    ("plk_d2c_1", "XM6 o m VDD VDD", "XM6 o A VDD VDD", "XM5 and XM6 must be the mirror from m to o"),
    ("plk_cmllat_1", "XM4 Q Q_N sq VSS sg13_lv_nmos w=12.6u", "XM4 Q Q_N sq VSS sg13_lv_nmos w=12.0u",
     "XM3 and XM4 must be the equal, cross-coupled quad"),
    ("plk_cmllat_1", "XM6 sq cks_n tail VSS", "XM6 sq cks_n sd VSS", "XM5 and XM6 must steer the tail"),
    ("plk_cmllat_1", "XM11 ct VBN VSS VSS sg13_lv_nmos w=19.8u l=0.3u ng=22",
     "XM11 ct VBN VSS VSS sg13_lv_nmos w=21.6u l=0.3u ng=24", "XM11 no wider than XM7"),
    ("plk_cmllat_1", "w=19.8u l=0.3u ng=22", "w=19.8u l=0.3u ng=18", "XM7: .* ng = 22 would fit"),
    ("plk_cmllat_1", " sd VSS sg13_lv_nmos w=7.2u l=0.13u ng=8", " sd VSS sg13_lv_nmos w=7.2u l=0.13u ng=12",
     "XM1: .* narrower than the 0.740 um"),
    ("plk_cmllat_1", "XR3 cm cks VSS rppd w=0.5e-6 l=3.0e-6", "XR3 cm cks VSS rppd w=0.5e-6 l=6.0e-6",
     "XR3 and XR4 do not fit over the clock pair"),
    ("plk_cmllat_1", "XR1 VDD Q VSS rppd w=0.5e-6 l=3.0e-6", "XR1 VDD Q VSS rppd w=0.5e-6 l=8.0e-6",
     "no place over the quad for XR1 and XR2"),
])
def test_device_that_the_layout_cannot_hold_fails(tmp_path, cell, old, new, words):
    path = edited(tmp_path, cell, old, new)
    with pytest.raises(layout.LayoutError, match=words) as error:
        layout.build(cell, path, tmp_path)
    print(error.value, flush=True)


def test_odd_finger_count_fails(tmp_path):
    path = edited(tmp_path, "plk_bias_1", "w=7.2u l=0.13u ng=8", "w=7.2u l=0.13u ng=9")
    with pytest.raises(layout.LayoutError) as error:
        layout.build("plk_bias_1", path, tmp_path)
    print(error.value, flush=True)
    assert "XM2" in str(error.value) and "odd" in str(error.value)


def test_missing_device_fails(tmp_path):
    text = (CASES / "plk_bias_1.spice").read_text()
    path = tmp_path / "plk_bias_1.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XM8")) + "\n")
    with pytest.raises(layout.LayoutError):
        layout.build("plk_bias_1", path, tmp_path)


def test_rewired_device_fails(tmp_path):
    path = edited(tmp_path, "plk_bias_1", "XM5 VBN ref as VSS", "XM5 VBN ref rs VSS")
    with pytest.raises(layout.LayoutError) as error:
        layout.build("plk_bias_1", path, tmp_path)
    print(error.value, flush=True)
    assert "XM5" in str(error.value)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(Exception):
        layout.build("nokit_cell", CASES / "plk_cmlbuf_1.spice", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        layout.build("plk_cmlbuf_1", tmp_path / "none.spice", tmp_path)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "plk_cmlbuf_1.spice"
    text = (CASES / "plk_cmlbuf_1.spice").read_text().replace("w=8.8u l=0.13u ng=10", "w=wide l=0.13u ng=10")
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


def finger_device(w, ng):
    return Device(name="XM9", kind="nmos", nets={}, w=w, l=130, ng=ng)


def test_band_limits():
    bands = nmos_band(kit_frame()), pmos_band(kit_frame())
    print(f"NMOS {bands[0]}, PMOS {bands[1]} nm", flush=True)
    assert bands == ((480, 1440), (2060, 3300))


def test_finger_at_the_limit_passes():
    assert fingers(finger_device(9600, 10), 960) == (10, 960)
    assert fingers(finger_device(7400, 10), 960, 740) == (10, 740)


def test_finger_just_past_the_limit_fails():
    with pytest.raises(ValueError, match="XM9.*largest finger is 0.960 um; ng = 12 would fit"):
        fingers(finger_device(9650, 10), 960)
    with pytest.raises(ValueError, match="narrower than the 0.740 um"):
        fingers(finger_device(7350, 10), 960, 740)


def test_finger_is_never_re_split():
    assert fingers(finger_device(4800, 6), 960) == (6, 800)
    assert fingers(finger_device(4800, 10), 960) == (10, 480)


def column_device(name, kind, drain, gate, source, w):
    body = "VSS" if kind == "nmos" else "VDD"
    return Device(name=name, kind=kind, nets={"d": drain, "g": gate, "s": source, "b": body},
                  w=w, l=130)


def test_cmos_columns_hold_the_frame_and_contacts(tmp_path):
    row = kit_frame()
    canvas = Canvas("plk_columns_1")
    inverter = CmosColumn(canvas, row, column_device("XN1", "nmos", "Y", "A", "VSS", 740),
                          column_device("XP1", "pmos", "Y", "A", "VDD", 1120), x=side_margin(row), mirror=True)
    passing = CmosColumn(canvas, row, column_device("XN2", "nmos", "Y", "VDD", "Z", 740),
                         column_device("XP2", "pmos", "Y", "VSS", "Z", 1120), after=inverter)
    print(f"inverter at {inverter.x} nm, pass gate at {passing.x} nm", flush=True)
    assert set(inverter.pads) == {"A"} and set(passing.pads) == {"VDD", "VSS"}
    assert inverter.joins["Y"][3] == "Metal1" and passing.joins["Z"][3] == "Metal2"
    width = -(-(passing.extent[1] + 200) // SITE) * SITE
    draw_frame(canvas, row, width)
    gds = tmp_path / "plk_columns_1.gds"
    canvas.write(gds)
    assert frame.check(gds, "plk_columns_1", "full") == []
    assert contacts.check(gds, "plk_columns_1") == []


def test_cmos_column_too_wide_for_two_pads_fails():
    canvas = Canvas("plk_columns_1")
    with pytest.raises(ValueError, match="XN2/XP2.*no room for two gate pads"):
        CmosColumn(canvas, kit_frame(), column_device("XN2", "nmos", "Y", "VDD", "Z", 960),
                   column_device("XP2", "pmos", "Y", "VSS", "Z", 1240))


# Full-frame converters: width in nm and signal pins

CONVERTERS = {"plk_c2d_1": (23040, {"A", "X", "X_N"}), "plk_d2c_1": (27360, {"A", "A_N", "X"})}


@pytest.fixture(scope="module")
def converters(tmp_path_factory):
    return {cell: build(cell, tmp_path_factory.mktemp(cell))[0] for cell in CONVERTERS}


@pytest.fixture
def converter(converters):
    return converters["plk_c2d_1"]


@pytest.fixture
def d2c(converters):
    return converters["plk_d2c_1"]


@pytest.mark.parametrize("cell", CONVERTERS)
def test_converter_frame_and_contacts(converters, cell):
    print(f"checking the row frame and contacts of {cell}", flush=True)
    assert layout.GENERATORS[cell].FRAME == "full"
    assert frame.check(converters[cell], cell, "full") == []
    assert contacts.check(converters[cell], cell) == []


@pytest.mark.parametrize("cell", CONVERTERS)
def test_converter_width_and_pins(converters, cell):
    width, signals = CONVERTERS[cell]
    ly = db.Layout()
    ly.read(str(converters[cell]))
    box = db.Region(ly.cell(cell).begin_shapes_rec(ly.layer(189, 4))).bbox()
    print(f"{cell}: width {box.width()} nm, {box.width() // SITE} sites", flush=True)
    assert box.width() == width

    # Expect every signal pin and VBN upright on the site grid
    found = pins(converters[cell], cell)
    assert set(found) == signals | {"VBN", "VDD", "VSS"}
    for name in (*sorted(signals), "VBN"):
        for pin in found[name]:
            print(f"{name} at x = {pin.center().x} nm, {pin.width()} by {pin.height()} nm", flush=True)
            assert pin.center().x % SITE == 0, f"{name} is off the {SITE} nm grid"
    assert all(pin.height() > pin.width() for pin in found["VBN"])


def test_converter_fingers_equal_the_schematic(converter):
    rows = layout.generate("plk_c2d_1", CASES / "plk_c2d_1.spice")[2]
    ports, devices = netlist.read(CASES / "plk_c2d_1.spice", "plk_c2d_1")
    drawn = {name: len(placed.units) * 2 if hasattr(placed, "units") else 2 for name, placed in rows.items()}
    print(drawn, flush=True)
    for name, count in drawn.items():
        assert count == sum(devices[part].ng for part in name.split("/")), name
    assert set(part for name in drawn for part in name.split("/")) == {name for name in devices if name[1] != "R"}

    # Expect the pair's four fingers and the tail's 22 with two contacts a side, and each CMOS gate with its own
    found = contacts.fingers(converter, "plk_c2d_1")
    print(f"{len(found)} fingers", flush=True)
    assert len(found) == 4 + 22 + 8
    assert all(finger.counts["left"] == finger.counts["right"] == diffusion_contacts(finger.width) for finger in found)
    single = [finger for finger in found if finger.expected["gate"] == gate_contacts(130)]
    assert len(single) == 2


def test_two_finger_column_holds_the_frame_and_contacts(tmp_path):
    row = kit_frame()
    canvas = Canvas("plk_columns_2")
    nmos = column_device("XN2", "nmos", "Y", "A", "VSS", 1480)
    pmos = column_device("XP2", "pmos", "Y", "A", "VDD", 2240)
    nmos.ng = pmos.ng = 2
    column = CmosColumn(canvas, row, nmos, pmos, x=side_margin(row))
    print(f"two-finger column from {column.left} to {column.right} nm, drain at {column.side('Y')} nm", flush=True)
    assert column.side("Y") == column.x and column.joins["Y"][3] == "Metal1"
    assert column.right - column.left == 2 * 510 + 300
    draw_frame(canvas, row, -(-(column.extent[1] + 200) // SITE) * SITE)
    gds = tmp_path / "plk_columns_2.gds"
    canvas.write(gds)
    assert frame.check(gds, "plk_columns_2", "full") == []
    assert contacts.check(gds, "plk_columns_2") == []


def test_two_finger_column_on_two_drains_fails():
    nmos = column_device("XN2", "nmos", "Y", "A", "VSS", 1480)
    pmos = column_device("XP2", "pmos", "Z", "A", "VDD", 2240)
    nmos.ng = pmos.ng = 2
    with pytest.raises(ValueError, match="XN2 and XP2: two fingers each are drawn only on one gate and one drain"):
        CmosColumn(Canvas("plk_columns_2"), kit_frame(), nmos, pmos)


def test_tight_rows_stack_at_gat_b():
    # A 0.9 um tail finger under a 1.0 um mirror finger leaves exactly Gat.b between the bridges when both are tight
    row = kit_frame()
    low, high = nmos_band(row)
    p_low, p_high = pmos_band(row)
    canvas = Canvas("plk_rows_1")
    lower = FingerRow(canvas, 0, low, 300, 900, [("VBN", "VSS")] * 2, "S", -80, tight=True)
    upper = FingerRow(canvas, 0, p_high, 130, 1000, [("M", "M")] * 2, "VDD", -80, mirror=True, tight=True)
    gap = upper.bridge_box()[1] - lower.bridge_box()[3]
    print(f"bridges {gap} nm apart", flush=True)
    assert gap == 180 and not bridges_clash(lower, upper)
    loose = FingerRow(Canvas("plk_rows_1"), 0, p_high, 130, 1000, [("M", "M")] * 2, "VDD", -80, mirror=True)
    assert bridges_clash(lower, loose)
    with pytest.raises(ValueError, match="tight row"):
        lower.column_up(lower.outers()[0], 2000)


def test_d2c_fingers_and_contacts(d2c):
    found = contacts.fingers(d2c, "plk_d2c_1")
    sizes = Counter((finger.width, finger.length) for finger in found)
    print(dict(sizes), flush=True)
    assert sizes == {(900, 130): 16, (900, 300): 22, (1000, 130): 8, (740, 130): 3, (1120, 130): 3}
    assert all(finger.counts == finger.expected for finger in found)


def test_d2c_fingers_equal_the_schematic():
    rows = layout.generate("plk_d2c_1", CASES / "plk_d2c_1.spice")[2]
    ports, devices = netlist.read(CASES / "plk_d2c_1.spice", "plk_d2c_1")
    for name, placed in rows.items():
        drawn = 2 * len(placed.units) if isinstance(placed, FingerRow) else 2 * placed.fingers
        print(f"{name}: {drawn} fingers", flush=True)
        assert drawn == sum(devices[part].ng for part in name.split("/")), name


def test_d2c_mirror_stands_over_the_tail():
    rows = layout.generate("plk_d2c_1", CASES / "plk_d2c_1.spice")[2]
    mirror, tail = rows["XM5/XM6"], rows["XM4"]
    gap = mirror.bridge_box()[1] - tail.bridge_box()[3]
    print(f"mirror bridges {gap} nm over the tail bridges", flush=True)
    assert gap == 180 and tail.left < mirror.left < tail.right


# Latch: compact frame, pins and router access

LATCH = "plk_cmllat_1"
LATCH_WIDTH = 68640
LATCH_SIGNALS = {"D", "D_N", "CK", "CK_N", "Q", "Q_N"}

# A router reaches a Metal1 pin through a Via1 whose Metal2 endcaps (V1.a + 2 M2.c1) keep M2.b from other Metal2
VIA_REACH = 190 + 2 * 50
METAL2_SPACE = 210


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    gds, lef = build(LATCH, tmp_path_factory.mktemp("cmllat"))
    return gds


def open_stretch(pin, metal2):
    """Longest run of a vertical pin box, in nm, that lies at least METAL2_SPACE from every Metal2 box."""
    blocked = db.Region([db.Box(box.left - METAL2_SPACE, box.bottom - METAL2_SPACE, box.right + METAL2_SPACE,
                                box.top + METAL2_SPACE) for box in metal2]).merged()
    free = (db.Region(pin) - blocked).merged()
    return max((piece.bbox().height() for piece in free.each() if piece.bbox().width() == pin.width()), default=0)


def metal2_boxes(gds, cell):
    ly = db.Layout()
    ly.read(str(gds))
    return [shape.bbox() for shape in ly.cell(cell).shapes(ly.layer(10, 0)).each()]


@pytest.mark.parametrize("gap, reaches", [(VIA_REACH + 2 * METAL2_SPACE, True), (VIA_REACH + 2 * METAL2_SPACE - 5, False)])
def test_open_stretch_at_the_limit(gap, reaches):
    # Two Metal2 tracks across a pin leave a gap between them; a via fits exactly when the gap is its reach and M2.b twice
    pin = db.Box(-105, 900, 105, 1100 + gap)
    metal2 = [db.Box(-1000, 800, 1000, 1000), db.Box(-1000, 1000 + gap, 1000, 1200 + gap)]
    stretch = open_stretch(pin, metal2)
    print(f"gap {gap} nm leaves {stretch} nm open", flush=True)
    assert (stretch >= VIA_REACH) == reaches


def test_open_stretch_of_a_covered_pin_is_zero():
    assert open_stretch(db.Box(0, 0, 210, 1000), [db.Box(-500, -500, 700, 1500)]) == 0


def test_latch_frame_and_contacts(latch):
    print("checking the row frame and contacts of plk_cmllat_1", flush=True)
    assert layout.GENERATORS[LATCH].FRAME == "compact"
    assert frame.check(latch, LATCH, "compact") == []
    assert contacts.check(latch, LATCH) == []


def test_latch_width(latch):
    ly = db.Layout()
    ly.read(str(latch))
    box = db.Region(ly.cell(LATCH).begin_shapes_rec(ly.layer(189, 4))).bbox()
    print(f"width {box.width()} nm, {box.width() // SITE} sites", flush=True)
    assert box.width() == LATCH_WIDTH


def test_latch_pins_on_the_grid_and_reachable(latch):
    found = pins(latch, LATCH)
    assert set(found) == LATCH_SIGNALS | {"VBN", "VDD", "VSS"}
    metal2 = metal2_boxes(latch, LATCH)
    for name in sorted(LATCH_SIGNALS):
        for box in found[name]:
            stretch = open_stretch(box, metal2)
            print(f"{name} at x = {box.center().x} nm, {box.width()} by {box.height()} nm, {stretch} nm open above",
                  flush=True)
            assert box.center().x % SITE == 0, f"{name} is off the {SITE} nm grid"
            assert box.width() >= 210, f"{name} is narrower than a Via1 with its Metal1 enclosure"
            assert stretch >= VIA_REACH, f"{name} has no room for a via from above"

    # Expect VBN upright on Metal2, on a site column
    ly = db.Layout()
    ly.read(str(latch))
    vbn = [shape.bbox() for shape in ly.cell(LATCH).shapes(ly.layer(10, 2)).each()]
    assert len(vbn) == 1 and vbn[0].center().x % SITE == 0 and vbn[0].height() > vbn[0].width()


def test_latch_labels_inner_nets(latch):
    ly = db.Layout()
    ly.read(str(latch))
    labels = {shape.text.string for shape in ly.cell(LATCH).shapes(ly.layer(10, 25)).each() if shape.is_text()}
    print(sorted(labels), flush=True)
    assert {"tail", "sd", "sq", "cks", "cks_n"} <= labels


def test_latch_fingers_equal_the_schematic():
    rows = layout.generate(LATCH, CASES / f"{LATCH}.spice")[2]
    ports, devices = netlist.read(CASES / f"{LATCH}.spice", LATCH)
    drawn = units_drawn(rows)
    print(drawn, flush=True)
    for name, count in drawn.items():
        assert count == sum(devices[part].ng for part in name.split("/")), name
    assert {part for name in drawn for part in name.split("/")} == {name for name in devices if name[1] == "M"}

    # Expect each half of the pair and the quad on every other unit, and the clock pair's halves at their own counts
    for name, first, second in (("XM1/XM2", "XM1", "XM2"), ("XM3/XM4", "XM3", "XM4")):
        gates = [unit[0] for unit in rows[name].units]
        assert gates[0::2] == [devices[first].nets["g"]] * (devices[first].ng // 2)
        assert gates[1::2] == [devices[second].nets["g"]] * (devices[second].ng // 2)
    clock = Counter(unit[0] for unit in rows["XM5/XM6"].units)
    assert clock == {devices["XM5"].nets["g"]: devices["XM5"].ng // 2, devices["XM6"].nets["g"]: devices["XM6"].ng // 2}


def test_drain_tracks_at_the_floor_and_the_column_end():
    # A 0.9 um finger on a floor of -80 nm: a via pad (290 nm long) fits from -80 nm up to the column end at
    # 900 - 70 + 50 = 880 nm, so its centre lies between 65 and 735 nm
    row = FingerRow(Canvas("tracks"), 0, 480, 130, 900, [("A", "B")], "S", -80, tracks=(65, 735))
    ys = [row.column_to_track(row.inner(0), track) for track in (0, 1)]
    print(f"tracks at {ys} nm", flush=True)
    assert ys == [545, 1215]
    for tracks, track, words in (((60, 735), 0, "under the floor"), ((65, 740), 1, "too narrow")):
        row = FingerRow(Canvas("tracks"), 0, 480, 130, 900, [("A", "B")], "S", -80, tracks=tracks)
        with pytest.raises(ValueError, match=words):
            row.column_to_track(row.inner(0), track)


def test_latch_drain_tracks_apart():
    # The floor is 220 + 180 - 480 = -80 nm (rail half, M1.b, NMOS band bottom), so the lowest via centre is at
    # -80 + 145 = 65 nm. The highest is 880 - 145 = 735 nm on a 0.9 um finger, and the default upper track is 575 nm.
    rows = layout.generate(LATCH, CASES / f"{LATCH}.spice")[2]
    for name in ("XM1/XM2", "XM3/XM4", "XM5/XM6", "XM7"):
        print(f"{name}: drain tracks at {rows[name].tracks} nm", flush=True)
    assert rows["XM1/XM2"].tracks == rows["XM3/XM4"].tracks == (65, 735)
    assert rows["XM5/XM6"].tracks == rows["XM7"].tracks == (65, 575)


def test_latch_tails_share_their_bridges(latch):
    # Each XM11 unit stands on an XM7 unit's bridge, so four gates share one bridge and its three contacts
    rows = layout.generate(LATCH, CASES / f"{LATCH}.spice")[2]
    lower, upper = rows["XM7"], rows["XM11"]
    shared = [finger for finger in contacts.fingers(latch, LATCH) if finger.length == lower.length
              and finger.expected["gate"] == gate_contacts(lower.length) / 4]
    print(f"{len(shared)} tail gates on shared bridges, {len(upper.units)} mirrored units", flush=True)
    assert len(shared) == 4 * len(upper.units) > 0
    assert [upper.inner(index) for index in range(len(upper.units))] == \
        [lower.inner(index) for index in range(len(upper.units))]
