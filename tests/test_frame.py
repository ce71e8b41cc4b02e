"""Kit edge table and row frame check."""

import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

from plisk import frame, kit
from plisk.layout import GENERATORS, build
from plisk.frame import EDGE_TOLERANCE, GRID_TOLERANCE, KitError

CASES = Path(__file__).parent / "cases" / "frame"
LAYOUT_CASES = Path(__file__).parent / "cases" / "layout"
CELL = "plk_frame_1"
WIDTH = 1.92
COMPACT_WIDTH = 4.80
STEP = 0.001
EDGE_PAST = EDGE_TOLERANCE + STEP

# Limits from the kit's rules are held exactly, so a case just past one is a single step
RULE_PAST = STEP
GRID_PAST = GRID_TOLERANCE + STEP

ACTIV, PSD, NWELL, GATPOLY, POLYRES = (1, 0), (14, 0), (31, 0), (5, 0), (128, 0)

# Compact test cell in um, as placed by compact_shapes
POCKET = (1.2, 2.2, 2.64, 3.2)
NECK = (1.8, 3.1, 2.04, 3.5)
IMPLANT = (1.3, 2.3, 2.54, 3.1)
BODY = (1.4, 2.5, 2.44, 2.9)
NMOS_LOW = (1.1, 0.5, 2.7, 1.8)
NMOS_HIGH = (3.0, 0.5, 3.7, 3.0)

# Rule deck figures the frame is held to
NW_A, NW_D, NW_E, PSD_A, PSD_B = 0.62, 0.31, 0.24, 0.31, 0.31
STRIP_BOTTOM = 3.63 - NW_E
CLEARANCE = PSD_B + 0.30


def nm(value):
    return round(value * 1000)


def clean_shapes(width=WIDTH, height=3.78):
    """Boxes (um) of a clean full frame, with one NMOS and one PMOS diffusion inside."""
    return {
        frame.BOUNDARY: [(0, 0, width, height)],
        (31, 0): [(-0.24, 1.75, width + 0.24, 4.17)],
        (14, 0): [(-0.07, -0.18, width + 0.07, 0.18), (-0.07, 1.76, width + 0.07, 3.60)],
        (8, 0): [(0, -0.22, width, 0.22), (0, 3.56, width, 4.00)],
        (1, 0): [(0, -0.15, width, 0.15), (0, 3.63, width, 3.93), (0.3, 0.5, 1.2, 1.3), (0.3, 2.1, 1.2, 3.2)],
    }


def compact_shapes(width=COMPACT_WIDTH):
    """Boxes (um) of a clean compact frame: edge bands, strip, an NWell pocket holding one rppd load, two NMOS."""
    return {
        frame.BOUNDARY: [(0, 0, width, 3.78)],
        NWELL: [(-0.24, 1.75, 0.72, 4.17), (width - 0.72, 1.75, width + 0.24, 4.17), (0, 3.39, width, 4.17),
                POCKET, NECK],
        PSD: [(-0.07, -0.18, width + 0.07, 0.18), (-0.07, 1.76, 0.38, 3.60), (width - 0.38, 1.76, width + 0.07, 3.60),
              IMPLANT],
        GATPOLY: [BODY],
        POLYRES: [(1.7, 2.5, 2.14, 2.9)],
        (8, 0): [(0, -0.22, width, 0.22), (0, 3.56, width, 4.00)],
        ACTIV: [(0, -0.15, width, 0.15), (0, 3.63, width, 3.93), NMOS_LOW, NMOS_HIGH],
    }


def mirrored(shapes, width=COMPACT_WIDTH):
    return {layer: [(width - right, bottom, width - left, top) for left, bottom, right, top in boxes]
            for layer, boxes in shapes.items()}


def on_side(shapes, side):
    """The cell as drawn for a left-side case, or its mirror image for the right side."""
    return shapes if side == "left" else mirrored(shapes)


def replace(shapes, layer, old, new):
    shapes[layer] = [new if box == old else box for box in shapes[layer]]
    assert new in shapes[layer]
    return shapes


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


def run_check(tmp_path, shapes, kind="full", name=CELL, table=frame.EDGE_TABLE):
    gds = write_gds(tmp_path / "frame.gds", shapes)
    failures = frame.check(gds, name, kind, table)
    print(f"{kind}: " + ("\n".join(failures) or "frame holds"))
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
    assert figures.substrate_tie_spans_width and figures.nwell_tie_spans_width
    assert figures.psd_overhang_largest == 0.30


@pytest.mark.parametrize("reverse", [False, True])
def test_main_value_in_both_orders(tmp_path, reverse):
    lines = (CASES / "edges_three.csv").read_text().splitlines()
    head = [line for line in lines if line.startswith("#") or line.startswith("cell,")]
    rows = [line for line in lines if line not in head]
    table = tmp_path / "edges.csv"
    table.write_text("\n".join(head + (rows[::-1] if reverse else rows)) + "\n")
    figures = frame.kit_frame(table)
    assert figures.nwell_bottom == 1.75
    assert figures.nwell_overhang == 0.24
    assert figures.psd_overhang_largest == 0.30
    assert figures.substrate_tie_spans_width


def test_gapped_kit_ties_allow_a_gap(tmp_path):
    figures = frame.kit_frame(CASES / "edges_gapped.csv")
    assert not figures.substrate_tie_spans_width and figures.nwell_tie_spans_width
    shapes = clean_shapes()
    replace(shapes, ACTIV, (0, -0.15, WIDTH, 0.15), (0, -0.15, 0.76, 0.15))
    shapes[ACTIV].append((1.16, -0.15, WIDTH, 0.15))
    assert run_check(tmp_path, shapes, table=CASES / "edges_gapped.csv") == []


def test_table_without_ties_fails(tmp_path):
    lines = (CASES / "edges_three.csv").read_text().splitlines()
    table = tmp_path / "edges.csv"
    table.write_text("\n".join(line for line in lines if "_tie," not in line) + "\n")
    with pytest.raises(KitError, match="no substrate_tie rows"):
        frame.kit_frame(table)


def test_tied_table_has_no_main_value():
    with pytest.raises(KitError, match="no single main NWell bottom"):
        frame.kit_frame(CASES / "edges_tied.csv")


def test_garbled_table_fails(tmp_path):
    gds = write_gds(tmp_path / "frame.gds", clean_shapes())
    failures = frame.check(gds, CELL, "full", CASES / "edges_garbled.csv")
    assert has(failures, "does not parse")


def test_missing_table_fails(tmp_path):
    gds = write_gds(tmp_path / "frame.gds", clean_shapes())
    failures = frame.check(gds, CELL, "full", tmp_path / "absent.csv")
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


# Tie continuity, both frames

def cut_tie(shapes, zone, width):
    """The tie Activ under one rail with a 0.4 um gap cut at mid-width."""
    bottom, top = (-0.15, 0.15) if zone == "VSS" else (3.63, 3.93)
    middle = round(width / 2, 3)
    replace(shapes, ACTIV, (0, bottom, width, top), (0, bottom, middle - 0.2, top))
    shapes[ACTIV].append((middle + 0.2, bottom, width, top))
    return shapes


FRAMES = {"full": (clean_shapes, WIDTH), "compact": (compact_shapes, COMPACT_WIDTH)}
TIE_NAMES = {"VSS": "substrate tie under the VSS rail", "VDD": "NWell tie under the VDD rail"}


@pytest.mark.parametrize("zone", ["VSS", "VDD"])
@pytest.mark.parametrize("kind", ["full", "compact"])
def test_tie_gap_fails(tmp_path, kind, zone):
    draw, width = FRAMES[kind]
    failures = run_check(tmp_path, cut_tie(draw(), zone, width), kind)
    assert len(failures) == 1
    assert has(failures, f"{TIE_NAMES[zone]} does not run over the whole cell width")


@pytest.mark.parametrize("kind", ["full", "compact"])
def test_both_ties_with_gaps_fail(tmp_path, kind):
    draw, width = FRAMES[kind]
    failures = run_check(tmp_path, cut_tie(cut_tie(draw(), "VSS", width), "VDD", width), kind)
    assert len(failures) == 2
    assert has(failures, TIE_NAMES["VSS"]) and has(failures, TIE_NAMES["VDD"])


@pytest.mark.parametrize("zone", ["VSS", "VDD"])
@pytest.mark.parametrize("kind", ["full", "compact"])
def test_tie_short_of_boundary_fails(tmp_path, kind, zone):
    draw, width = FRAMES[kind]
    bottom, top = (-0.15, 0.15) if zone == "VSS" else (3.63, 3.93)
    shapes = replace(draw(), ACTIV, (0, bottom, width, top), (0, bottom, width - EDGE_PAST, top))
    assert has(run_check(tmp_path, shapes, kind), f"{TIE_NAMES[zone]} does not run over the whole cell width")


# NMOS spacing to NWell, both frames

def test_full_nmos_near_nwell_fails(tmp_path):
    shapes = replace(clean_shapes(), ACTIV, (0.3, 0.5, 1.2, 1.3), (0.3, 0.5, 1.2, 1.75 - NW_D + RULE_PAST))
    failures = run_check(tmp_path, shapes)
    assert failures == [f"{CELL}: NMOS Activ is 0.309 um from NWell along its edge at x 0.300 to 1.200, "
                        "y 1.441 um, NW.d is 0.310 um"]


@pytest.mark.parametrize("where", ["edge band", "strip", "pocket"])
def test_compact_nmos_near_nwell_fails(tmp_path, where):
    shapes = compact_shapes()
    if where == "edge band":
        replace(shapes, ACTIV, NMOS_LOW, (0.72 + NW_D - RULE_PAST, 0.5, 2.7, 1.8))
    elif where == "strip":
        replace(shapes, ACTIV, NMOS_HIGH, (3.0, 0.5, 3.7, STRIP_BOTTOM - NW_D + RULE_PAST))
    else:
        replace(shapes, ACTIV, NMOS_LOW, (1.1, 0.5, 2.7, POCKET[1] - NW_D + RULE_PAST))
    failures = run_check(tmp_path, shapes, "compact")
    assert len(failures) == 1
    assert has(failures, "NMOS Activ is 0.309 um from NWell")


def test_nmos_touching_nwell_fails(tmp_path):
    shapes = replace(compact_shapes(), ACTIV, NMOS_HIGH, (3.0, 0.5, 3.7, STRIP_BOTTOM + 0.1))
    assert has(run_check(tmp_path, shapes, "compact"), "NMOS Activ is 0.000 um from NWell")


# rppd loads, both frames

def test_full_load_across_nwell_edge_fails(tmp_path):
    shapes = clean_shapes()
    shapes[GATPOLY] = [(0.2, 1.6, 1.7, 1.9)]
    shapes[POLYRES] = [(0.5, 1.6, 1.4, 1.9)]
    failures = run_check(tmp_path, shapes)
    assert has(failures, "rppd body at x 0.200 to 1.700, y 1.600 to 1.900 um crosses an NWell edge")


def test_compact_load_across_nwell_edge_fails(tmp_path):
    shapes = compact_shapes()
    replace(shapes, GATPOLY, BODY, (1.4, 2.0, 2.44, 2.4))
    shapes[POLYRES] = [(1.7, 2.0, 2.14, 2.4)]
    replace(shapes, PSD, IMPLANT, (1.3, 1.9, 2.54, 3.1))
    failures = run_check(tmp_path, shapes, "compact")
    assert has(failures, "rppd body at x 1.400 to 2.440, y 2.000 to 2.400 um crosses an NWell edge")
    assert has(failures, "pSD around the rppd body")
    assert has(failures, "is not wholly inside NWell")


def test_poly_without_polyres_is_not_a_load(tmp_path):
    shapes = clean_shapes()
    shapes[GATPOLY] = [(0.2, 1.6, 1.7, 1.9)]
    assert run_check(tmp_path, shapes) == []


# Compact frame

def test_compact_clean_holds(tmp_path):
    assert run_check(tmp_path, compact_shapes(), "compact") == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_compact_at_every_limit_holds(tmp_path, side):
    # Kit figures sit at their tolerance, rule limits exactly at the rule
    width = COMPACT_WIDTH
    shapes = compact_shapes()
    tolerance = EDGE_TOLERANCE
    replace(shapes, NWELL, (-0.24, 1.75, 0.72, 4.17), (-0.24 - tolerance, 1.75 - tolerance, NW_A, 4.17))
    replace(shapes, NWELL, (0, 3.39, width, 4.17), (0, STRIP_BOTTOM, width, 4.17))
    replace(shapes, NWELL, POCKET, (0.4, 2.2, 2.64, 3.2))
    replace(shapes, PSD, (-0.07, 1.76, 0.38, 3.60), (-0.07, 1.76, PSD_A - 0.07, 3.60))
    replace(shapes, PSD, (width - 0.38, 1.76, width + 0.07, 3.60), (width - 0.72, 1.76, width + 0.07, 3.60))
    replace(shapes, PSD, IMPLANT, (CLEARANCE, 2.3, 2.54, 3.1))
    replace(shapes, ACTIV, NMOS_HIGH, (3.0, 0.5, 3.7, STRIP_BOTTOM - NW_D))
    replace(shapes, ACTIV, (0, -0.15, width, 0.15), (tolerance, -0.15, width, 0.15))
    assert run_check(tmp_path, on_side(shapes, side), "compact") == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_compact_edge_band_narrower_than_nw_a_fails(tmp_path, side):
    shapes = replace(compact_shapes(), NWELL, (-0.24, 1.75, 0.72, 4.17), (-0.24, 1.75, NW_A - RULE_PAST, 4.17))
    failures = run_check(tmp_path, on_side(shapes, side), "compact")
    assert len(failures) == 1
    assert has(failures, f"NWell {side} edge band does not fill 0.620 um (NW.a)")


@pytest.mark.parametrize("offset", [EDGE_PAST, -EDGE_PAST])
@pytest.mark.parametrize("side", ["left", "right"])
def test_compact_edge_band_bottom_past_tolerance_fails(tmp_path, side, offset):
    shapes = replace(compact_shapes(), NWELL, (-0.24, 1.75, 0.72, 4.17), (-0.24, 1.75 + offset, 0.72, 4.17))
    assert has(run_check(tmp_path, on_side(shapes, side), "compact"), f"NWell {side} edge band bottom")


@pytest.mark.parametrize("offset", [EDGE_PAST, -EDGE_PAST])
@pytest.mark.parametrize("side", ["left", "right"])
def test_compact_edge_overhang_past_tolerance_fails(tmp_path, side, offset):
    shapes = replace(compact_shapes(), NWELL, (-0.24, 1.75, 0.72, 4.17), (-0.24 - offset, 1.75, 0.72, 4.17))
    failures = run_check(tmp_path, on_side(shapes, side), "compact")
    assert failures == [f"{CELL}: NWell {side} overhang is {0.24 + offset:.3f} um, the kit's is 0.240 um"]


def test_compact_strip_bottom_too_high_fails(tmp_path):
    width = COMPACT_WIDTH
    shapes = replace(compact_shapes(), NWELL, (0, 3.39, width, 4.17), (0, STRIP_BOTTOM + RULE_PAST, width, 4.17))
    failures = run_check(tmp_path, shapes, "compact")
    assert len(failures) == 1
    assert has(failures, "NWell strip does not cover the cell width from y = 3.390 um")


def test_compact_nwell_in_two_pieces_fails(tmp_path):
    shapes = compact_shapes()
    shapes[NWELL].remove(NECK)
    failures = run_check(tmp_path, shapes, "compact")
    assert failures == [f"{CELL}: NWell is in 2 polygons, the compact frame's is one"]


@pytest.mark.parametrize("side", ["left", "right"])
def test_compact_psd_edge_band_too_narrow_fails(tmp_path, side):
    shapes = replace(compact_shapes(), PSD, (-0.07, 1.76, 0.38, 3.60), (-0.07, 1.76, PSD_A - 0.07 - RULE_PAST, 3.60))
    failures = run_check(tmp_path, on_side(shapes, side), "compact")
    assert failures == [f"{CELL}: pSD {side} edge band is 0.309 um wide, pSD.a is 0.310 um"]


@pytest.mark.parametrize("side", ["left", "right"])
def test_compact_psd_edge_band_outside_nwell_fails(tmp_path, side):
    shapes = replace(compact_shapes(), PSD, (-0.07, 1.76, 0.38, 3.60), (-0.07, 1.76, 0.72 + RULE_PAST, 3.60))
    failures = run_check(tmp_path, on_side(shapes, side), "compact")
    assert failures == [f"{CELL}: pSD {side} edge band ends outside NWell"]


@pytest.mark.parametrize("side", ["left", "right"])
def test_compact_psd_edge_band_edges_past_tolerance_fail(tmp_path, side):
    shapes = replace(compact_shapes(), PSD, (-0.07, 1.76, 0.38, 3.60),
                     (-0.07 + EDGE_PAST, 1.76 - EDGE_PAST, 0.38, 3.60 + EDGE_PAST))
    failures = run_check(tmp_path, on_side(shapes, side), "compact")
    for what in ("bottom", "top", "overhang"):
        assert has(failures, f"pSD {side} edge band {what}")


@pytest.mark.parametrize("side", ["left", "right"])
def test_compact_rppd_implant_near_boundary_fails(tmp_path, side):
    shapes = compact_shapes()
    replace(shapes, NWELL, POCKET, (0.4, 2.2, 2.64, 3.2))
    replace(shapes, PSD, IMPLANT, (CLEARANCE - RULE_PAST, 2.3, 2.54, 3.1))
    failures = run_check(tmp_path, on_side(shapes, side), "compact")
    assert len(failures) == 1
    assert has(failures, f"is 0.609 um from the {side} boundary, the least is 0.610 um")


def test_compact_pmos_finger_fails(tmp_path):
    shapes = compact_shapes()
    shapes[ACTIV].append((0.05, 2.2, 0.3, 3.0))
    failures = run_check(tmp_path, shapes, "compact")
    assert failures == [f"{CELL}: P+ Activ at x 0.050 to 0.300, y 2.200 to 3.000 um outside the substrate tie, "
                        "a compact cell holds no PMOS"]


def test_compact_psd_over_interior_nmos_fails(tmp_path):
    shapes = compact_shapes()
    shapes[PSD].append((1.0, 0.4, 2.8, 1.9))
    failures = run_check(tmp_path, shapes, "compact")
    assert has(failures, "pSD at x 1.000 to 2.800, y 0.400 to 1.900 um is neither a frame band nor an rppd implant")
    assert has(failures, "P+ Activ")


def test_compact_full_upper_band_fails(tmp_path):
    shapes = compact_shapes()
    shapes[PSD].append((-0.07, 1.76, COMPACT_WIDTH + 0.07, 3.60))
    assert has(run_check(tmp_path, shapes, "compact"), "pSD band across the whole cell")


# Declared frame

def test_compact_cell_checked_as_full_fails(tmp_path):
    assert run_check(tmp_path, compact_shapes(), "full") == [
        f"{CELL}: NWell band is notched, it must be one rectangle across the cell",
        f"{CELL}: pSD PMOS band is notched, it must be one rectangle across the cell",
    ]


def test_full_cell_checked_as_compact_fails(tmp_path):
    failures = run_check(tmp_path, clean_shapes(), "compact")
    assert has(failures, "pSD band across the whole cell")
    assert has(failures, "P+ Activ")


def test_unknown_frame_fails(tmp_path):
    assert run_check(tmp_path, clean_shapes(), "half") == [f"{CELL}: frame 'half' is neither full nor compact"]


# Kit rule deck

RULE_DECK = Path("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")


def fake_kit(monkeypatch, tmp_path, text):
    """A PDK_ROOT whose kit holds only a rule deck with the given text (or none)."""
    deck = tmp_path / "pdk" / "ihp-sg13g2" / RULE_DECK
    deck.parent.mkdir(parents=True)
    if text is not None:
        deck.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_rule_values_from_kit():
    assert kit.drc_rules(frame.RULE_NAMES) == {"NW_a": NW_A, "NW_d": NW_D, "NW_e": NW_E, "pSD_a": PSD_A, "pSD_b": PSD_B}


@pytest.mark.parametrize("text, message", [
    (None, "no rule file"),
    ('{"drc_rules": {"NW_a": 0.62, ', "not a rule file"),
    ('{"drc_rules": {"NW_a": 0.62, "NW_d": 0.31, "NW_e": 0.24, "pSD_a": 0.31}}', "no rule pSD_b"),
    ('{"drc_rules": {"NW_a": 0.62, "NW_d": "0.31", "NW_e": 0.24, "pSD_a": 0.31, "pSD_b": 0.31}}', "rule NW_d is '0.31'"),
])
def test_bad_rule_deck_fails(monkeypatch, tmp_path, text, message):
    gds = write_gds(tmp_path / "frame.gds", clean_shapes())
    fake_kit(monkeypatch, tmp_path, text)
    for kind in frame.KINDS:
        failures = frame.check(gds, CELL, kind)
        print("\n".join(failures))
        assert len(failures) == 1 and message in failures[0]


# Unreadable input

@pytest.mark.parametrize("kind", ["full", "compact"])
def test_missing_gds_fails(tmp_path, kind):
    failures = frame.check(tmp_path / "absent.gds", CELL, kind)
    assert has(failures, "no such GDS file")


@pytest.mark.parametrize("kind", ["full", "compact"])
def test_garbled_gds_fails(tmp_path, kind):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a stream file\n" * 20)
    assert has(frame.check(gds, CELL, kind), "not a readable GDS file")


@pytest.mark.parametrize("kind", ["full", "compact"])
def test_truncated_gds_fails(tmp_path, kind):
    whole = write_gds(tmp_path / "whole.gds", FRAMES[kind][0]()).read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[: len(whole) // 2])
    failures = frame.check(gds, CELL, kind)
    assert failures and not has(failures, "frame holds")
    print("\n".join(failures))


def test_missing_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "frame.gds", clean_shapes(), name="plk_other_1")
    assert has(frame.check(gds, CELL, "full"), f"no cell {CELL}")


# Command line

@pytest.mark.parametrize("kind", ["full", "compact"])
def test_command_line_holds(tmp_path, capsys, kind):
    gds = write_gds(tmp_path / "frame.gds", FRAMES[kind][0]())
    assert frame.main([str(gds), CELL, "--frame", kind]) == 0
    assert capsys.readouterr().out == f"{CELL}: {kind} frame holds\n"


def test_command_line_fails(tmp_path, capsys):
    shapes = clean_shapes()
    shapes[(14, 0)] = [(-0.07, -0.18, WIDTH + 0.07, 3.60)]
    gds = write_gds(tmp_path / "frame.gds", shapes)
    assert frame.main([str(gds), CELL, "--frame", "full"]) == 1
    out = capsys.readouterr().out
    assert "NMOS band" in out and "frame holds" not in out


def test_command_line_needs_frame(tmp_path, capsys):
    gds = write_gds(tmp_path / "frame.gds", clean_shapes())
    with pytest.raises(SystemExit) as stop:
        frame.main([str(gds), CELL])
    assert stop.value.code == 2
    assert "--frame" in capsys.readouterr().err


# Built cells

def cut_built_tie(gds, cell_name, target):
    """Copy of a built cell with a 0.4 um gap cut through its Activ under the VSS rail at mid-width."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    index = layout.layer(*ACTIV)
    middle = cell.bbox().center().x
    activ = db.Region(cell.begin_shapes_rec(index)) - db.Region(db.Box(middle - 200, -220, middle + 200, 220))
    cell.flatten(True)
    cell.shapes(index).clear()
    cell.shapes(index).insert(activ)
    layout.write(str(target))
    return target


@pytest.fixture(scope="module")
def built_bias(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias")
    print(f"building plk_bias_1 into {out}", flush=True)
    gds, lef = build("plk_bias_1", LAYOUT_CASES / "plk_bias_1.spice", out)
    return gds


@pytest.mark.parametrize("cell_name", ["plk_bias_1", "plk_cmlbuf_1"])
def test_built_cell_with_tie_gap_fails(request, tmp_path, cell_name):
    gds = request.getfixturevalue("built_bias") if cell_name == "plk_bias_1" else request.getfixturevalue("built_buffer")[0]
    kind = GENERATORS[cell_name].FRAME
    print(f"{cell_name}: declared frame {kind}", flush=True)
    assert frame.check(gds, cell_name, kind) == []
    failures = frame.check(cut_built_tie(gds, cell_name, tmp_path / f"{cell_name}.gds"), cell_name, kind)
    print("\n".join(failures))
    assert has(failures, "substrate tie under the VSS rail does not run over the whole cell width")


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
    assert frame.check(gds, "sg13g2_inv_1", "full") == []
    failures = frame.check(gds, "sg13g2_dfrbp_1", "full")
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
