"""Row frame check."""

import argparse
import csv
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit
from .kit import ROOT, ROW_HEIGHT, SITE_WIDTH, KitError

EDGE_TABLE = ROOT / "kit" / "edges.csv"

LAYERS = {name: kit.LAYERS[name] for name in ("NWell", "pSD", "nSD", "Activ", "Metal1", "GatPoly", "PolyRes")}
BOUNDARY = (189, 4)

KINDS = ("full", "compact")

# Rules of the kit's KLayout deck that the frame uses
RULE_NAMES = ("NW_a", "NW_d", "NW_e", "pSD_a", "pSD_b")

# Tie pieces recorded in the edge table, with the rail each lies under
TIES = {"substrate_tie": "VSS", "nwell_tie": "VDD"}

# Any drawn edge, width or centre against the kit's figure (um)
EDGE_TOLERANCE = 0.005

# Cell height and width against the row and the site grid (um)
GRID_TOLERANCE = 0.0

COLUMNS = ["cell", "width", "layer", "zone", "y_bottom", "y_top", "x_left", "x_right", "whole"]


@dataclass(frozen=True)
class Band:
    layer: str
    zone: str
    y_bottom: float
    y_top: float
    x_left: float
    x_right: float
    whole: bool


@dataclass(frozen=True)
class KitFrame:
    row_height: float
    site_width: float
    nwell_bottom: float
    nwell_top: float
    nwell_overhang: float
    psd_tie_band: tuple
    psd_pmos_band_bottom: float
    psd_pmos_band_top: float
    psd_overhang: float
    rail_width: float
    vss_rail_centre: float
    vdd_rail_centre: float
    substrate_tie_band: tuple
    nwell_tie_band: tuple
    substrate_tie_spans_width: bool
    nwell_tie_spans_width: bool
    psd_overhang_largest: float


# Measurement

def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def y_intervals(region):
    spans = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in region.each())
    merged = []
    for bottom, top in spans:
        if merged and bottom <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], top)
        else:
            merged.append([bottom, top])
    return [tuple(span) for span in merged]


def slab(bottom, top, reach=10**7):
    return db.Region(db.Box(-reach, bottom, reach, top))


def region_bands(region, layer, zone, width, dbu):
    bands = []
    for bottom, top in y_intervals(region):
        part = region & slab(bottom, top)
        box = part.bbox()
        bands.append(Band(
            layer, zone,
            round(bottom * dbu, 4), round(top * dbu, 4),
            round(box.left * dbu, 4), round((box.right - width) * dbu, 4),
            part.area() == box.area(),
        ))
    return bands


def full_width_intervals(region, width, height):
    # Keep the heights at which the boundary box minus Metal1 leaves no hole
    reach = height
    holes = db.Region(db.Box(0, -reach, width, height + reach)) - region
    covered = []
    y = -reach
    for bottom, top in y_intervals(holes):
        if bottom > y:
            covered.append((y, bottom))
        y = max(y, top)
    if y < height + reach:
        covered.append((y, height + reach))
    return covered


def piece_bands(region, layer, zone, width, dbu):
    """One band for each connected piece of a region, so that a gap splits it into two rows."""
    bands = []
    for polygon in region.each():
        box = polygon.bbox()
        bands.append(Band(
            layer, zone,
            round(box.bottom * dbu, 4), round(box.top * dbu, 4),
            round(box.left * dbu, 4), round((box.right - width) * dbu, 4),
            db.Region(polygon).area() == box.area(),
        ))
    return sorted(bands, key=lambda band: (band.x_left, band.y_bottom))


def tie_regions(regions, zones):
    """Substrate tie (Activ inside pSD) under VSS and NWell tie (Activ inside NWell, outside pSD) under VDD."""
    ties = {}
    if "VSS" in zones:
        ties["substrate_tie"] = (regions["Activ"] & regions["pSD"] & zones["VSS"]).merged()
    if "VDD" in zones:
        ties["nwell_tie"] = ((regions["Activ"] - regions["pSD"]) & regions["NWell"] & zones["VDD"]).merged()
    return ties


def cell_boundary(layout, cell):
    region = layer_region(layout, cell, BOUNDARY)
    if region.is_empty():
        return None
    return region.bbox()


def measure(layout, cell, boundary):
    """Bands of one cell in um, with x relative to the boundary box."""
    dbu = layout.dbu
    width = boundary.width()
    height = boundary.height()
    shift = db.ICplxTrans(1.0, 0, False, -boundary.left, -boundary.bottom)
    regions = {name: layer_region(layout, cell, layer).transformed(shift) for name, layer in LAYERS.items()}
    bands = []

    # NWell and pSD over the whole cell
    for name in ("NWell", "pSD"):
        bands += region_bands(regions[name], name, "cell", width, dbu)

    # Metal1 rails
    zones = {}
    for bottom, top in full_width_intervals(regions["Metal1"], width, height):
        if bottom <= 0 <= top:
            zone = "VSS"
        elif bottom <= height <= top:
            zone = "VDD"
        else:
            zone = "cell"
        part = regions["Metal1"] & slab(bottom, top)
        bands += region_bands(part, "Metal1", zone, width, dbu)
        if zone != "cell":
            zones[zone] = slab(bottom, top)

    # Tie layers under the rails
    for zone in ("VSS", "VDD"):
        if zone not in zones:
            continue
        for name in ("Activ", "nSD"):
            bands += region_bands(regions[name] & zones[zone], name, zone, width, dbu)

    # Tie pieces under the rails
    for name, region in tie_regions(regions, zones).items():
        bands += piece_bands(region, name, TIES[name], width, dbu)

    return bands, regions, zones


# Edge table

def read_table(path=EDGE_TABLE):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no edge table")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != COLUMNS:
        raise KitError(f"{path}: the first row is not the column header {','.join(COLUMNS)}")
    rows = []
    for number, record in enumerate(csv.DictReader(lines), start=2):
        try:
            if None in record or None in record.values():
                raise ValueError("wrong number of fields")
            if record["whole"] not in ("yes", "no"):
                raise ValueError(f"whole is {record['whole']!r}")
            rows.append({
                "cell": record["cell"],
                "width": float(record["width"]),
                "band": Band(
                    record["layer"], record["zone"],
                    float(record["y_bottom"]), float(record["y_top"]),
                    float(record["x_left"]), float(record["x_right"]),
                    record["whole"] == "yes",
                ),
            })
        except ValueError as error:
            raise KitError(f"{path}: data row {number - 1} does not parse ({error})") from None
    if not rows:
        raise KitError(f"{path}: no data rows")
    return rows


def main_value(values, what):
    counts = Counter(values).most_common()
    if not counts:
        raise KitError(f"edge table has no {what}")
    if len(counts) > 1 and counts[0][1] == counts[1][1]:
        raise KitError(f"edge table has no single main {what}: {counts[0][0]} and {counts[1][0]} are equally common")
    return counts[0][0]


def kit_frame(table=EDGE_TABLE):
    rows = read_table(table)
    cells = {}
    for row in rows:
        cells.setdefault(row["cell"], []).append(row["band"])

    def pick(layer, zone):
        return [band for bands in cells.values() for band in bands if band.layer == layer and band.zone == zone]

    nwell = pick("NWell", "cell")
    rails = pick("Metal1", "VSS") + pick("Metal1", "VDD")
    psd_tie = [band for band in pick("pSD", "cell") if band.y_bottom <= 0 <= band.y_top]
    psd_pmos = []
    for bands in cells.values():
        upper = [band for band in bands if band.layer == "pSD" and band.zone == "cell" and band.y_bottom > 0]
        if upper:
            psd_pmos.append(max(upper, key=lambda band: band.y_top))

    # Take the largest pSD overhang of any kit cell, which a compact cell's own pSD must clear
    overhangs = [value for band in pick("pSD", "cell") for value in (-band.x_left, band.x_right)]
    if not overhangs:
        raise KitError("edge table has no pSD band")

    # Decide per cell whether one tie piece runs over its whole width
    spans = {}
    for name, zone in TIES.items():
        if not pick(name, zone):
            raise KitError(f"edge table has no {name} rows")
        spans[name] = main_value(
            [any(band.x_left <= 0 and band.x_right >= 0 for band in bands if band.layer == name) for bands in cells.values()],
            f"{name} width")

    return KitFrame(
        row_height=ROW_HEIGHT,
        site_width=SITE_WIDTH,
        nwell_bottom=main_value([band.y_bottom for band in nwell], "NWell bottom"),
        nwell_top=main_value([band.y_top for band in nwell], "NWell top"),
        nwell_overhang=main_value([-band.x_left for band in nwell] + [band.x_right for band in nwell], "NWell overhang"),
        psd_tie_band=main_value([(band.y_bottom, band.y_top) for band in psd_tie], "pSD tie band"),
        psd_pmos_band_bottom=main_value([band.y_bottom for band in psd_pmos], "pSD PMOS band bottom"),
        psd_pmos_band_top=main_value([band.y_top for band in psd_pmos], "pSD PMOS band top"),
        psd_overhang=main_value([-band.x_left for band in psd_tie + psd_pmos] + [band.x_right for band in psd_tie + psd_pmos], "pSD overhang"),
        rail_width=main_value([round(band.y_top - band.y_bottom, 4) for band in rails], "rail width"),
        vss_rail_centre=main_value([round((band.y_bottom + band.y_top) / 2, 4) for band in pick("Metal1", "VSS")], "VSS rail centre"),
        vdd_rail_centre=main_value([round((band.y_bottom + band.y_top) / 2, 4) for band in pick("Metal1", "VDD")], "VDD rail centre"),
        substrate_tie_band=main_value([(band.y_bottom, band.y_top) for band in pick("Activ", "VSS")], "substrate tie band"),
        nwell_tie_band=main_value([(band.y_bottom, band.y_top) for band in pick("Activ", "VDD")], "NWell tie band"),
        substrate_tie_spans_width=spans["substrate_tie"],
        nwell_tie_spans_width=spans["nwell_tie"],
        psd_overhang_largest=max(overhangs),
    )


# Check

def bands_text(count):
    return "one band" if count == 1 else f"{count} bands"


def near(value, target, tolerance=EDGE_TOLERANCE):
    return abs(value - target) <= tolerance + 1e-9


def um(value):
    return f"{value:.3f} um"


class FrameCheck:
    """Failures of one measured cell against the kit frame and the frame it declares."""

    def __init__(self, bands, regions, zones, width, height, dbu, frame, rules):
        self.bands = bands
        self.regions = regions
        self.zones = dict(zones)
        self.width = width
        self.height = height
        self.dbu = dbu
        self.frame = frame
        self.rules = rules
        self.tolerance = round(EDGE_TOLERANCE / dbu)
        self.reach = 10 * max(width, height)
        self.failures = []

    def fail(self, text):
        self.failures.append(text)

    def nm(self, value):
        return round(value / self.dbu)

    def box(self, left, bottom, right, top):
        return db.Region(db.Box(left, bottom, right, top))

    def span(self, low, high):
        if low == high:
            return f"{low * self.dbu:.3f}"
        return f"{low * self.dbu:.3f} to {high * self.dbu:.3f}"

    def place(self, box):
        return f"x {self.span(box.left, box.right)}, y {self.span(box.bottom, box.top)} um"

    def edge(self, what, value, target):
        if not near(value, target):
            self.fail(f"{what} is {um(value)}, the kit's is {um(target)}")

    def run(self, kind):
        self.grid()
        self.rails()
        self.ties()
        self.nmos_spacing()
        self.resistors()
        if kind == "full":
            self.full_nwell()
            self.full_psd()
        else:
            self.compact_nwell()
            self.compact_psd()
            self.p_activ()
        return self.failures

    # Both frames

    def grid(self):
        frame, dbu = self.frame, self.dbu
        if not near(self.height * dbu, frame.row_height, GRID_TOLERANCE):
            self.fail(f"cell height is {um(self.height * dbu)}, the row is {um(frame.row_height)}")
        sites = self.width * dbu / frame.site_width
        if self.width <= 0 or not near(round(sites) * frame.site_width, self.width * dbu, GRID_TOLERANCE):
            self.fail(f"cell width {um(self.width * dbu)} is not a whole number of {um(frame.site_width)} sites")

    def rails(self):
        frame = self.frame
        for zone, centre in (("VSS", frame.vss_rail_centre), ("VDD", frame.vdd_rail_centre)):
            rails = [band for band in self.bands if band.layer == "Metal1" and band.zone == zone]
            if not rails:
                self.fail(f"no Metal1 {zone} rail across the whole cell width at y = {um(centre)}")

                # Fall back to the kit's rail position, so that the ties under a missing rail are still checked
                half = frame.rail_width / 2
                self.zones[zone] = slab(self.nm(centre - half), self.nm(centre + half))
                continue
            rail = rails[0]
            self.edge(f"{zone} rail width", rail.y_top - rail.y_bottom, frame.rail_width)
            self.edge(f"{zone} rail centre", (rail.y_top + rail.y_bottom) / 2, centre)
            self.edge(f"{zone} rail left end", rail.x_left, 0.0)
            self.edge(f"{zone} rail right end", rail.x_right, 0.0)

    def ties(self):
        ties = tie_regions(self.regions, self.zones)
        if ties["substrate_tie"].is_empty():
            self.fail("no substrate tie (Activ inside pSD) under the VSS rail")
        if ties["nwell_tie"].is_empty():
            self.fail("no NWell tie (Activ without pSD, inside NWell) under the VDD rail")

        # Hold each tie to one piece over the whole width where the kit's cells tie that way
        whole = {"substrate_tie": self.frame.substrate_tie_spans_width, "nwell_tie": self.frame.nwell_tie_spans_width}
        names = {"substrate_tie": "substrate tie under the VSS rail", "nwell_tie": "NWell tie under the VDD rail"}
        for name, region in ties.items():
            if region.is_empty() or not whole[name]:
                continue
            boxes = sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)
            if any(box.left <= self.tolerance and box.right >= self.width - self.tolerance for box in boxes):
                continue
            covered = " and ".join(self.span(box.left, box.right) for box in boxes)
            pieces = "its one piece covers" if len(boxes) == 1 else f"its {len(boxes)} pieces cover"
            self.fail(f"{names[name]} does not run over the whole cell width without a gap, {pieces} x = {covered} um")

    def nmos_spacing(self):
        # Hold NW.d exactly, as the kit's deck does; the separation check also reports N+ Activ that touches NWell
        least = self.rules["NW_d"]
        nmos = self.regions["Activ"] - self.regions["pSD"] - self.regions["NWell"]
        near_pairs = nmos.separation_check(self.regions["NWell"], self.nm(least))
        for pair in list(near_pairs.each())[:3]:
            self.fail(f"NMOS Activ is {um(pair.distance() * self.dbu)} from NWell along its edge at "
                      f"{self.place(pair.first.bbox())}, NW.d is {um(least)}")

    def resistors(self):
        nwell = self.regions["NWell"]
        bodies = self.regions["GatPoly"].overlapping(self.regions["PolyRes"])

        def crosses(region):
            return not (region & nwell).is_empty() and not (region - nwell).is_empty()

        for body in bodies.each():
            body = db.Region(body)
            if crosses(body):
                self.fail(f"rppd body at {self.place(body.bbox())} crosses an NWell edge")
            for implant in self.regions["pSD"].interacting(body).each():
                implant = db.Region(implant)
                if crosses(implant):
                    self.fail(f"pSD around the rppd body at {self.place(body.bbox())} crosses an NWell edge "
                              f"({self.place(implant.bbox())})")

    # Full frame

    def full_nwell(self):
        frame = self.frame
        nwell = [band for band in self.bands if band.layer == "NWell"]
        if len(nwell) != 1:
            self.fail(f"NWell is in {bands_text(len(nwell))}, the kit's is in one")
            return
        band = nwell[0]
        if not band.whole:
            self.fail("NWell band is notched, it must be one rectangle across the cell")
        self.edge("NWell bottom", band.y_bottom, frame.nwell_bottom)
        self.edge("NWell top", band.y_top, frame.nwell_top)
        self.edge("NWell left overhang", -band.x_left, frame.nwell_overhang)
        self.edge("NWell right overhang", band.x_right, frame.nwell_overhang)

    def full_psd(self):
        frame, dbu = self.frame, self.dbu
        psd = [band for band in self.bands if band.layer == "pSD"]
        tie_bottom, tie_top = frame.psd_tie_band
        nmos = self.regions["pSD"] & slab(self.nm(tie_top + EDGE_TOLERANCE), self.nm(frame.nwell_bottom))
        if not nmos.is_empty():
            self.fail(f"pSD covers {nmos.area() * dbu * dbu:.4f} um2 of the NMOS band "
                      f"(y {um(tie_top)} to {um(frame.nwell_bottom)}), it must cover none")
        if len(psd) != 2:
            self.fail(f"pSD is in {bands_text(len(psd))}, the kit's is in two (substrate tie and PMOS)")
            return
        tie, pmos = psd
        self.psd_band("tie", tie, frame.psd_tie_band)
        self.psd_band("PMOS", pmos, (frame.psd_pmos_band_bottom, frame.psd_pmos_band_top))

    def psd_band(self, name, band, span):
        if not band.whole:
            self.fail(f"pSD {name} band is notched, it must be one rectangle across the cell")
        self.edge(f"pSD {name} band bottom", band.y_bottom, span[0])
        self.edge(f"pSD {name} band top", band.y_top, span[1])
        self.edge(f"pSD {name} band left overhang", -band.x_left, self.frame.psd_overhang)
        self.edge(f"pSD {name} band right overhang", band.x_right, self.frame.psd_overhang)

    # Compact frame

    def compact_nwell(self):
        frame, rules, dbu = self.frame, self.rules, self.dbu
        nwell = self.regions["NWell"]
        width, reach, tolerance = self.width, self.reach, self.tolerance
        pieces = nwell.count()
        if pieces != 1:
            self.fail(f"NWell is in {pieces} polygons, the compact frame's is one")
        if nwell.is_empty():
            return
        self.edge("NWell top", nwell.bbox().top * dbu, frame.nwell_top)

        bottom, top = self.nm(frame.nwell_bottom), self.nm(frame.nwell_top)
        band = self.nm(rules["NW_a"])
        for side in ("left", "right"):
            left = side == "left"

            # Match the kit's band outside the abutment edge
            outside = nwell & (self.box(-reach, -reach, 0, reach) if left else self.box(width, -reach, width + reach, reach))
            if outside.is_empty():
                self.fail(f"no NWell outside the {side} edge, the kit's band overhangs it by {um(frame.nwell_overhang)}")
                continue
            box = outside.bbox()
            if outside.area() != box.area():
                self.fail(f"NWell outside the {side} edge is not one rectangle")
            self.edge(f"NWell {side} edge band bottom", box.bottom * dbu, frame.nwell_bottom)
            self.edge(f"NWell {side} edge band top", box.top * dbu, frame.nwell_top)
            self.edge(f"NWell {side} overhang", (-box.left if left else box.right - width) * dbu, frame.nwell_overhang)

            # Carry the band at full height for NW.a inside the boundary, with no NWell below it. NW.a is a rule,
            # so it is held exactly, and only the kit's measured bottom and top take the edge tolerance.
            span = (0, band) if left else (width - band, width)
            inner = self.box(span[0], bottom + tolerance, span[1], top - tolerance)
            missing = inner - nwell
            if not missing.is_empty():
                self.fail(f"NWell {side} edge band does not fill {um(rules['NW_a'])} (NW.a) inside the boundary "
                          f"from y = {um(frame.nwell_bottom)} to {um(frame.nwell_top)}, "
                          f"it misses {self.place(missing.bbox())}")
            below = nwell & self.box(span[0], -reach, span[1], bottom - tolerance)
            if not below.is_empty():
                self.fail(f"NWell reaches below the {side} edge band bottom within NW.a of the edge, "
                          f"at {self.place(below.bbox())}")

        # Hold the NWell tie in a strip over the whole width
        strip_bottom = frame.nwell_tie_band[0] - rules["NW_e"]
        missing = self.box(0, self.nm(strip_bottom), width, top - tolerance) - nwell
        if not missing.is_empty():
            self.fail(f"NWell strip does not cover the cell width from y = {um(strip_bottom)} "
                      f"(NWell tie bottom less NW.e) to {um(frame.nwell_top)}, it misses {self.place(missing.bbox())}")

    def compact_psd(self):
        frame, rules, dbu = self.frame, self.rules, self.dbu
        width, tolerance = self.width, self.tolerance
        nwell = self.regions["NWell"]
        clearance = rules["pSD_b"] + frame.psd_overhang_largest

        # Sort every pSD polygon into the tie band, the edge bands and the rest
        groups = {"tie": [], "left": [], "right": [], "other": []}
        for polygon in self.regions["pSD"].each():
            box = polygon.bbox()
            at_left, at_right = box.left <= tolerance, box.right >= width - tolerance
            if box.bottom <= self.nm(frame.vss_rail_centre) <= box.top:
                groups["tie"].append(polygon)
            elif at_left and at_right:
                self.fail(f"pSD band across the whole cell at {self.place(box)}, "
                          "the compact frame has the upper band over the edge bands only")
            elif at_left:
                groups["left"].append(polygon)
            elif at_right:
                groups["right"].append(polygon)
            else:
                groups["other"].append(polygon)

        # Tie band
        if len(groups["tie"]) != 1:
            self.fail(f"pSD tie band is in {len(groups['tie'])} polygons, the kit's is one")
        else:
            self.psd_band("tie", piece_bands(db.Region(groups["tie"][0]), "pSD", "cell", width, dbu)[0],
                          frame.psd_tie_band)

        # Edge bands
        for side in ("left", "right"):
            if len(groups[side]) != 1:
                self.fail(f"pSD at the {side} edge is in {len(groups[side])} polygons, "
                          "the compact frame has the kit's upper band there")
                continue
            band = piece_bands(db.Region(groups[side][0]), "pSD", "cell", width, dbu)[0]
            if not band.whole:
                self.fail(f"pSD {side} edge band is not one rectangle")
            self.edge(f"pSD {side} edge band bottom", band.y_bottom, frame.psd_pmos_band_bottom)
            self.edge(f"pSD {side} edge band top", band.y_top, frame.psd_pmos_band_top)
            overhang = -band.x_left if side == "left" else band.x_right
            self.edge(f"pSD {side} edge band overhang", overhang, frame.psd_overhang)
            extent = groups[side][0].bbox().width() * dbu
            if extent < rules["pSD_a"] - 1e-9:
                self.fail(f"pSD {side} edge band is {um(extent)} wide, pSD.a is {um(rules['pSD_a'])}")
            if not (db.Region(groups[side][0]) - nwell).is_empty():
                self.fail(f"pSD {side} edge band ends outside NWell")

        # Hold the rest to rppd implants inside NWell, clear of the abutment edges
        for polygon in groups["other"]:
            region = db.Region(polygon)
            box = polygon.bbox()
            if region.overlapping(self.regions["PolyRes"]).is_empty():
                self.fail(f"pSD at {self.place(box)} is neither a frame band nor an rppd implant")
                continue
            if not (region - nwell).is_empty():
                self.fail(f"rppd implant at {self.place(box)} is not wholly inside NWell")
            for side, distance in (("left", box.left * dbu), ("right", (width - box.right) * dbu)):
                if distance < clearance - 1e-9:
                    self.fail(f"rppd implant at {self.place(box)} is {um(distance)} from the {side} boundary, "
                              f"the least is {um(clearance)} (pSD.b plus the largest kit pSD overhang)")

    def p_activ(self):
        p_plus = (self.regions["Activ"] & self.regions["pSD"]) - self.zones["VSS"]
        if not p_plus.is_empty():
            self.fail(f"P+ Activ at {self.place(p_plus.bbox())} outside the substrate tie, "
                      "a compact cell holds no PMOS")


def check(gds, cell_name, kind, table=EDGE_TABLE):
    """Failures of one cell against its declared frame (full or compact). An empty list means the frame holds."""
    if kind not in KINDS:
        return [f"{cell_name}: frame {kind!r} is neither full nor compact"]
    try:
        frame = kit_frame(table)
        rules = kit.drc_rules(RULE_NAMES)
        layout = kit.read_gds(gds)
    except KitError as error:
        return [str(error)]
    if not layout.has_cell(cell_name):
        return [f"{gds}: no cell {cell_name}"]
    cell = layout.cell(cell_name)

    boundary = cell_boundary(layout, cell)
    if boundary is None:
        return [f"{cell_name}: no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]}), so the frame cannot be placed"]
    failures = []
    if boundary.left != 0 or boundary.bottom != 0:
        failures.append(f"prBoundary starts at ({boundary.left * layout.dbu:.3f}, {boundary.bottom * layout.dbu:.3f}), "
                        "it must start at the origin")

    bands, regions, zones = measure(layout, cell, boundary)
    checker = FrameCheck(bands, regions, zones, boundary.width(), boundary.height(), layout.dbu, frame, rules)
    failures += checker.run(kind)
    return [f"{cell_name}: {failure}" for failure in failures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plisk.frame", description="Check a cell against its row frame.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--frame", required=True, choices=KINDS, help="the frame that the cell declares")
    parser.add_argument("--table", type=Path, default=EDGE_TABLE, help="edge table (default kit/edges.csv)")
    args = parser.parse_args(argv)

    failures = check(args.gds, args.cell, args.frame, args.table)
    for failure in failures:
        print(failure)
    if failures:
        return 1
    print(f"{args.cell}: {args.frame} frame holds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
