"""Kit edge table and row frame check."""

import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

from plisk import frame, kit
from plisk.frame import EDGE_TOLERANCE, GRID_TOLERANCE, KitError

CASES = Path(__file__).parent / "cases" / "frame"
CELL = "plk_frame_1"
WIDTH = 1.92
STEP = 0.001
EDGE_PAST = EDGE_TOLERANCE + STEP
GRID_PAST = GRID_TOLERANCE + STEP


def nm(value):
    return round(value * 1000)


def clean_shapes(width=WIDTH, height=3.78):
    """Boxes (um) of a clean frame, with one NMOS and one PMOS diffusion inside."""
    return {
        frame.BOUNDARY: [(0, 0, width, height)],
        (31, 0): [(-0.24, 1.75, width + 0.24, 4.17)],
        (14, 0): [(-0.07, -0.18, width + 0.07, 0.18), (-0.07, 1.76, width + 0.07, 3.60)],
        (8, 0): [(0, -0.22, width, 0.22), (0, 3.56, width, 4.00)],
        (1, 0): [(0, -0.15, width, 0.15), (0, 3.63, width, 3.93), (0.3, 0.5, 1.2, 1.3), (0.3, 2.1, 1.2, 3.2)],
    }


def write_gds(path, shapes, name=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for left, bottom, right, top in boxes:
            cell.shapes(index).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))
    layout.write(str(path))
    return path


def run_check(tmp_path, shapes, name=CELL):
    gds = write_gds(tmp_path / "frame.gds", shapes)
    failures = frame.check(gds, name)
    print("\n".join(failures) or "frame holds")
    return failures


def has(failures, text):
    return any(text in failure for failure in failures)


# Kit frame

def test_kit_frame_figures():
    figures = frame.kit_frame()
    assert figures.nwell_bottom == 1.75
    assert figures.nwell_top == 4.17
    assert figures.nwell_overhang == 0.24
    assert figures.psd_tie_band == (-0.18, 0.18)
    assert (figures.psd_pmos_band_bottom, figures.psd_pmos_band_top) == (1.76, 3.60)
    assert figures.psd_overhang == 0.07
    assert figures.rail_width == 0.44
    assert (figures.vss_rail_centre, figures.vdd_rail_centre) == (0.0, 3.78)
    assert figures.substrate_tie_band == (-0.15, 0.15)
    assert figures.nwell_tie_band == (3.63, 3.93)


@pytest.mark.parametrize("reverse", [False, True])
def test_main_value_in_both_orders(tmp_path, reverse):
    lines = (CASES / "edges_three.csv").read_text().splitlines()
    head, rows = lines[:2], lines[2:]
    table = tmp_path / "edges.csv"
    table.write_text("\n".join(head + (rows[::-1] if reverse else rows)) + "\n")
    figures = frame.kit_frame(table)
    assert figures.nwell_bottom == 1.75
    assert figures.nwell_overhang == 0.24


def test_tied_table_has_no_main_value():
    with pytest.raises(KitError, match="no single main NWell bottom"):
        frame.kit_frame(CASES / "edges_tied.csv")


def test_garbled_table_fails(tmp_path):
    gds = write_gds(tmp_path / "frame.gds", clean_shapes())
    failures = frame.check(gds, CELL, CASES / "edges_garbled.csv")
    assert has(failures, "does not parse")


def test_missing_table_fails(tmp_path):
    gds = write_gds(tmp_path / "frame.gds", clean_shapes())
    failures = frame.check(gds, CELL, tmp_path / "absent.csv")
    assert has(failures, "no edge table")


# Clean frame and R5

def test_clean_frame_holds(tmp_path):
    assert run_check(tmp_path, clean_shapes()) == []


def test_clean_frame_at_every_tolerance_holds(tmp_path):
    shapes = clean_shapes()
    shapes[(31, 0)] = [(-0.24 - EDGE_TOLERANCE, 1.75 + EDGE_TOLERANCE, WIDTH + 0.24 + EDGE_TOLERANCE, 4.17)]
    shapes[(14, 0)] = [(-0.07, -0.18, WIDTH + 0.07, 0.18 + EDGE_TOLERANCE),
                       (-0.07 + EDGE_TOLERANCE, 1.76 - EDGE_TOLERANCE, WIDTH + 0.07, 3.60)]
    shapes[(8, 0)] = [(0, -0.22, WIDTH, 0.22 + EDGE_TOLERANCE), (0, 3.56 - EDGE_TOLERANCE, WIDTH, 4.00 - EDGE_TOLERANCE)]
    assert run_check(tmp_path, shapes) == []


def test_single_band_psd_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(14, 0)] = [(-0.07, -0.18, WIDTH + 0.07, 3.60)]
    failures = run_check(tmp_path, shapes)
    assert has(failures, "of the NMOS band")
    assert has(failures, "pSD is in one band")


def test_psd_tie_band_past_tolerance_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(14, 0)][0] = (-0.07, -0.18, WIDTH + 0.07, 0.18 + EDGE_PAST)
    failures = run_check(tmp_path, shapes)
    assert has(failures, "pSD tie band top")
    assert has(failures, "of the NMOS band")


def test_psd_pmos_band_past_tolerance_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(14, 0)][1] = (-0.07, 1.76 - EDGE_PAST, WIDTH + 0.07, 3.60)
    assert has(run_check(tmp_path, shapes), "pSD PMOS band bottom")


# NWell

@pytest.mark.parametrize("offset", [EDGE_PAST, -EDGE_PAST])
def test_nwell_bottom_past_tolerance_fails(tmp_path, offset):
    shapes = clean_shapes()
    shapes[(31, 0)] = [(-0.24, 1.75 + offset, WIDTH + 0.24, 4.17)]
    assert has(run_check(tmp_path, shapes), "NWell bottom")


def test_nwell_top_past_tolerance_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(31, 0)] = [(-0.24, 1.75, WIDTH + 0.24, 4.17 - EDGE_PAST)]
    assert has(run_check(tmp_path, shapes), "NWell top")


@pytest.mark.parametrize("side", ["left", "right"])
def test_nwell_overhang_past_tolerance_fails(tmp_path, side):
    left, right = -0.24, WIDTH + 0.24
    if side == "left":
        left -= EDGE_PAST
    else:
        right -= EDGE_PAST
    shapes = clean_shapes()
    shapes[(31, 0)] = [(left, 1.75, right, 4.17)]
    assert has(run_check(tmp_path, shapes), f"NWell {side} overhang")


def test_notched_nwell_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(31, 0)] = [(-0.24, 1.75, 0.6, 4.17), (0.6, 2.2, 1.0, 4.17), (1.0, 1.75, WIDTH + 0.24, 4.17)]
    assert has(run_check(tmp_path, shapes), "NWell band is notched")


# Rails

def test_rail_width_past_tolerance_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(8, 0)][1] = (0, 3.56, WIDTH, 4.00 + EDGE_PAST)
    assert has(run_check(tmp_path, shapes), "VDD rail width")


def test_rail_centre_past_tolerance_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(8, 0)][0] = (0, -0.22 + EDGE_PAST, WIDTH, 0.22 + EDGE_PAST)
    assert has(run_check(tmp_path, shapes), "VSS rail centre")


def test_short_rail_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(8, 0)][0] = (0, -0.22, WIDTH - STEP, 0.22)
    assert run_check(tmp_path, shapes) == [f"{CELL}: no Metal1 VSS rail across the whole cell width at y = 0.000 um"]


def test_missing_rail_and_tie_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(8, 0)] = shapes[(8, 0)][1:]
    shapes[(1, 0)].remove((0, -0.15, WIDTH, 0.15))
    failures = run_check(tmp_path, shapes)
    assert has(failures, "no Metal1 VSS rail")
    assert has(failures, "no substrate tie")


# Cell grid

def test_width_off_site_grid_fails(tmp_path):
    assert has(run_check(tmp_path, clean_shapes(width=WIDTH + GRID_PAST)), "not a whole number of")


def test_height_off_row_fails(tmp_path):
    assert has(run_check(tmp_path, clean_shapes(height=3.78 + GRID_PAST)), "cell height")


def test_boundary_off_origin_fails(tmp_path):
    shapes = clean_shapes()
    shapes[frame.BOUNDARY] = [(STEP, 0, WIDTH + STEP, 3.78)]
    assert has(run_check(tmp_path, shapes), "must start at the origin")


def test_missing_boundary_fails(tmp_path):
    shapes = clean_shapes()
    del shapes[frame.BOUNDARY]
    assert has(run_check(tmp_path, shapes), "no prBoundary")


# Ties

def test_missing_substrate_tie_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(1, 0)].remove((0, -0.15, WIDTH, 0.15))
    failures = run_check(tmp_path, shapes)
    assert failures == [f"{CELL}: no substrate tie (Activ inside pSD) under the VSS rail"]


def test_missing_nwell_tie_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(1, 0)].remove((0, 3.63, WIDTH, 3.93))
    failures = run_check(tmp_path, shapes)
    assert failures == [f"{CELL}: no NWell tie (Activ without pSD, inside NWell) under the VDD rail"]


def test_substrate_tie_without_psd_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(14, 0)] = shapes[(14, 0)][1:]
    failures = run_check(tmp_path, shapes)
    assert has(failures, "no substrate tie")


def test_nwell_tie_under_psd_fails(tmp_path):
    shapes = clean_shapes()
    shapes[(14, 0)][1] = (-0.07, 1.76, WIDTH + 0.07, 4.00)
    failures = run_check(tmp_path, shapes)
    assert has(failures, "no NWell tie")


# Unreadable input

def test_missing_gds_fails(tmp_path):
    failures = frame.check(tmp_path / "absent.gds", CELL)
    assert has(failures, "no such GDS file")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a stream file\n" * 20)
    assert has(frame.check(gds, CELL), "not a readable GDS file")


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", clean_shapes()).read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[: len(whole) // 2])
    failures = frame.check(gds, CELL)
    assert failures and not has(failures, "frame holds")
    print("\n".join(failures))


def test_missing_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "frame.gds", clean_shapes(), name="plk_other_1")
    assert has(frame.check(gds, CELL), f"no cell {CELL}")


# Command line

def test_command_line_holds(tmp_path, capsys):
    gds = write_gds(tmp_path / "frame.gds", clean_shapes())
    assert frame.main([str(gds), CELL]) == 0
    assert capsys.readouterr().out == f"{CELL}: frame holds\n"


def test_command_line_fails(tmp_path, capsys):
    shapes = clean_shapes()
    shapes[(14, 0)] = [(-0.07, -0.18, WIDTH + 0.07, 3.60)]
    gds = write_gds(tmp_path / "frame.gds", shapes)
    assert frame.main([str(gds), CELL]) == 1
    out = capsys.readouterr().out
    assert "NMOS band" in out and "frame holds" not in out


# Kit measurement

def load_measure_edges():
    spec = importlib.util.spec_from_file_location("measure_edges", kit.ROOT / "kit" / "measure_edges.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_table_matches_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit cannot be measured"
    measure_edges = load_measure_edges()
    gds = kit.stdcell_gds()
    table, extras, notes = measure_edges.measure_kit(gds, kit.ref("sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"))
    print(f"measured {len(table)} kit cells")
    assert len(table) == 84
    assert notes == []
    assert measure_edges.table_text(table, gds) == frame.EDGE_TABLE.read_text()


def test_kit_cells_against_frame():
    gds = kit.stdcell_gds()
    assert frame.check(gds, "sg13g2_inv_1") == []
    failures = frame.check(gds, "sg13g2_dfrbp_1")
    assert has(failures, "NWell band is notched")
    assert has(failures, "of the NMOS band")


def write_lef(path, sizes):
    lines = []
    for name, (width, height) in sizes.items():
        lines += [f"MACRO {name}", "  CLASS CORE ;", f"  SIZE {width} BY {height} ;", f"END {name}"]
    path.write_text("\n".join(lines) + "\nEND LIBRARY\n")
    return path


def write_two_cells(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in (("cell_a", clean_shapes()), ("cell_b", clean_shapes())):
        if name == "cell_b":
            del shapes[frame.BOUNDARY]
        cell = layout.create_cell(name)
        for (layer, datatype), boxes in shapes.items():
            for box in boxes:
                cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*[nm(value) for value in box]))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))
    return gds


def test_measure_takes_width_from_lef(tmp_path):
    measure_edges = load_measure_edges()
    gds = write_two_cells(tmp_path)
    lef = write_lef(tmp_path / "two.lef", {"cell_a": (1.92, 3.78), "cell_b": (1.92, 3.78)})
    table, extras, notes = measure_edges.measure_kit(gds, lef)
    assert notes == ["cell_b: no prBoundary, width taken from the LEF"]
    assert table["cell_a"] == table["cell_b"]


def test_measure_reports_lef_mismatch(tmp_path):
    measure_edges = load_measure_edges()
    gds = write_two_cells(tmp_path)
    lef = write_lef(tmp_path / "two.lef", {"cell_a": (2.4, 3.78), "cell_b": (1.92, 3.78)})
    table, extras, notes = measure_edges.measure_kit(gds, lef)
    assert notes[0] == "cell_a: prBoundary 1.920 x 3.780 differs from LEF SIZE 2.400 x 3.780"


def test_measure_fails_on_cell_missing_from_lef(tmp_path):
    measure_edges = load_measure_edges()
    lef = write_lef(tmp_path / "one.lef", {"cell_a": (1.92, 3.78)})
    with pytest.raises(KitError, match="cell_b is in the GDS but not in the LEF"):
        measure_edges.measure_kit(write_two_cells(tmp_path), lef)


def test_measure_fails_on_garbled_lef(tmp_path):
    measure_edges = load_measure_edges()
    lef = tmp_path / "garbled.lef"
    lef.write_text("MACRO cell_a\n  SIZE 1.92 3.78 ;\nEND cell_a\n")
    with pytest.raises(KitError, match="SIZE line of cell_a does not parse"):
        measure_edges.measure_kit(write_two_cells(tmp_path), lef)


def test_kit_facts():
    measure_edges = load_measure_edges()
    table, extras, notes = measure_edges.measure_kit(kit.stdcell_gds(), kit.ref("sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"))
    facts = measure_edges.kit_facts(table, extras)
    for statement, holds, detail in facts:
        print(f"{'holds' if holds else 'differs'}: {statement}: {detail}")
    differing = {statement for statement, holds, detail in facts if not holds}
    assert differing == {
        "NWell overhangs each side by 0.24 um",
        "the upper pSD band starts at about 1.60 or 1.76 um",
        "the upper pSD band starts 0.01 um above the NWell bottom",
        "no pSD lies between y = 0.18 and 1.75 um",
        "no pSD lies above y = 0.18 um outside NWell",
    }
