"""Contact count check tests"""

import klayout.db as db
import pytest

from plisk.layout import contacts

CELL = "plk_cmlbuf_1"


@pytest.fixture
def buffer(built_buffer):
    return built_buffer[0]


def drop_contact(gds, target, on_activ, gates_on_bridge=None):
    """Copy of the GDS with one device contact removed, on diffusion or on a gate bridge of so many gates."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(CELL)
    activ = db.Region(top.begin_shapes_rec(ly.layer(1, 0)))
    poly = db.Region(top.begin_shapes_rec(ly.layer(5, 0)))
    gates = activ & poly
    devices = activ.interacting(gates)
    pads = poly.interacting(gates) - activ
    if gates_on_bridge is not None:
        islands = [island for island in poly.merged().each()
                   if gates.interacting(db.Region(island)).count() == gates_on_bridge]
        pads = db.Region(islands) - activ
    area = devices if on_activ else pads
    shapes = top.shapes(ly.layer(6, 0))
    for shape in shapes.each():
        if area.interacting(db.Region(shape.bbox())).count():
            print(f"removing the contact at {shape.bbox()}", flush=True)
            shapes.erase(shape)
            break
    else:
        raise AssertionError("no device contact found")
    ly.write(str(target))
    return target


def test_full_count_passes(buffer):
    assert contacts.check(buffer, CELL) == []
    assert len(contacts.fingers(buffer, CELL)) > 0


def test_diffusion_one_short_fails(buffer, tmp_path):
    short = drop_contact(buffer, tmp_path / "short.gds", on_activ=True)
    failures = contacts.check(short, CELL)
    print("\n".join(failures), flush=True)
    assert failures and all("left" in failure or "right" in failure for failure in failures)


def test_gate_one_short_fails(buffer, tmp_path):
    short = drop_contact(buffer, tmp_path / "short.gds", on_activ=False)
    failures = contacts.check(short, CELL)
    print("\n".join(failures), flush=True)
    assert failures and all("gate" in failure for failure in failures)


def test_shared_bridge_one_short_fails(buffer, tmp_path):
    # A tail bridge of the compact buffer carries four gates, so one missing contact shows on all four
    short = drop_contact(buffer, tmp_path / "short.gds", on_activ=False, gates_on_bridge=4)
    failures = contacts.check(short, CELL)
    print("\n".join(failures), flush=True)
    assert len(failures) == 4 and all("0.5 contacts on its gate, the rules allow 0.75" in failure for failure in failures)


def test_missing_gds_fails(tmp_path):
    assert contacts.check(tmp_path / "none.gds", CELL)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 20)
    assert contacts.check(path, CELL)


def test_wrong_cell_fails(buffer):
    assert contacts.check(buffer, "nokit_cell")


def test_cell_without_fingers_fails(tmp_path):
    ly = db.Layout()
    ly.dbu = 0.001
    ly.create_cell(CELL).shapes(ly.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "empty.gds"
    ly.write(str(path))
    assert contacts.check(path, CELL)
