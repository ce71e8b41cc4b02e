"""LEF writer tests"""

import klayout.db as db
import pytest

from plisk import lef
from plisk.kit import KitError

CELL = "plk_cmlbuf_1"


@pytest.fixture
def built(built_buffer):
    return built_buffer


def block(text, start, end):
    lines = text.splitlines()
    first = lines.index(start)
    return lines[first:lines.index(end, first) + 1]


def test_macro_header(built):
    gds, path = built
    text = path.read_text()
    for line in ("  CLASS CORE ;", "  SITE CoreSite ;", "  SYMMETRY X Y ;", "  ORIGIN 0 0 ;"):
        assert line in text.splitlines()
    size = [line for line in text.splitlines() if line.startswith("  SIZE ")]
    print(size, flush=True)
    assert size and size[0].endswith(" BY 3.78 ;")


def test_pins_from_pin_layers(built):
    gds, path = built
    text = path.read_text()
    names = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert names == ["A", "A_N", "X", "X_N", "VBN", "VDD", "VSS"]
    assert "      LAYER Metal2 ;" in block(text, "  PIN VBN", "  END VBN")
    for supply, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        lines = block(text, f"  PIN {supply}", f"  END {supply}")
        assert f"    USE {use} ;" in lines and "    SHAPE ABUTMENT ;" in lines


def test_other_metal_under_obs(built):
    gds, path = built
    lines = block(path.read_text(), "  OBS", "  END")
    assert "    LAYER Metal1 ;" in lines and "    LAYER Metal2 ;" in lines
    assert sum(line.strip().startswith("RECT") for line in lines) > 10


def test_missing_gds_fails(tmp_path):
    with pytest.raises(KitError, match="no such GDS"):
        lef.write(tmp_path / "none.gds", CELL)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file" * 10)
    with pytest.raises(KitError, match="not a readable GDS"):
        lef.write(path, CELL)


def test_unlabelled_pin_fails(built, tmp_path):
    gds, path = built
    ly = db.Layout()
    ly.read(str(gds))
    ly.cell(CELL).shapes(ly.layer(8, 2)).insert(db.Box(5000, 2000, 5200, 2400))
    target = tmp_path / "unlabelled.gds"
    ly.write(str(target))
    with pytest.raises(lef.LefError):
        lef.write(target, CELL)


def test_missing_boundary_fails(built, tmp_path):
    gds, path = built
    ly = db.Layout()
    ly.read(str(gds))
    ly.cell(CELL).shapes(ly.layer(189, 4)).clear()
    target = tmp_path / "open.gds"
    ly.write(str(target))
    with pytest.raises(lef.LefError):
        lef.write(target, CELL)
