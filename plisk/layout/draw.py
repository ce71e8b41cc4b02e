"""Drawing on the row frame"""

import math
from dataclasses import dataclass

import klayout.db as db

from ..kit import LAYERS
from .rules import RULES, CONT, CONT_PITCH, diffusion_contacts, finger_pitch, gate_contacts

VIA = RULES["V1.a"]
VIA_PAD_WIDE = VIA + 2 * RULES["V1.c"]
VIA_PAD_LONG = VIA + 2 * RULES["V1.c1"]
TRACK = RULES["M2.a"]
TRACK_PITCH = RULES["M2.a"] + RULES["M2.b"]
SITE = 480


def um(value):
    return round(value * 1000)


def expect(condition, message):
    """Stop a recipe with message where the netlist or the rules leave no way to draw it."""
    if not condition:
        raise ValueError(message)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((round(x1), round(x2)))
        y1, y2 = sorted((round(y1), round(y2)))
        return self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(round(x), round(y))))

    def contact(self, x, y):
        half = CONT // 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def via(self, x, y, vertical=True):
        """Via1 with its Metal1 pad, endcaps along the Metal1 direction."""
        half = VIA // 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        wide, long = VIA_PAD_WIDE // 2, VIA_PAD_LONG // 2
        if vertical:
            self.box("Metal1", x - wide, y - long, x + wide, y + long)
        else:
            self.box("Metal1", x - long, y - wide, x + long, y + wide)

    def track(self, y, x1, x2):
        """Horizontal Metal2 between two via centres, with the endcap past each."""
        reach = VIA // 2 + RULES["M2.c1"]
        self.box("Metal2", min(x1, x2) - reach, y - TRACK // 2, max(x1, x2) + reach, y + TRACK // 2)

    def wire(self, *points):
        """Metal2 through via centres (x, y) in turn, each leg horizontal or vertical, square at every bend."""
        reach = VIA // 2 + RULES["M2.c1"]
        half = TRACK // 2
        last = len(points) - 2
        for index, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:])):
            start = reach if index == 0 else half
            end = reach if index == last else half
            if y1 == y2:
                sign = 1 if x2 >= x1 else -1
                self.box("Metal2", x1 - sign * start, y1 - half, x2 + sign * end, y1 + half)
            elif x1 == x2:
                sign = 1 if y2 >= y1 else -1
                self.box("Metal2", x1 - half, y1 - sign * start, x1 + half, y2 + sign * end)
            else:
                raise ValueError(f"Metal2 from ({x1}, {y1}) to ({x2}, {y2}) is neither horizontal nor vertical")

    def jog(self, x, y1, y2):
        """Vertical Metal2 at x joining the horizontal tracks at y1 and y2, flush with their outer edges."""
        low, high = sorted((y1, y2))
        self.box("Metal2", x - TRACK // 2, low - TRACK // 2, x + TRACK // 2, high + TRACK // 2)

    def pin(self, net, layer, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        self.text(f"{layer}.text", net, (x1 + x2) / 2, (y1 + y2) / 2)

    def boxes(self, layer):
        return [(box.left, box.bottom, box.right, box.top)
                for box in (shape.bbox() for shape in self.cell.shapes(self.index[layer]).each())]

    def clear_x(self, outline):
        """Least x shift that keeps every (layer, box) of an outline its SPACING from what is drawn already.

        Draw the frame after this, because its ties and rails run across the whole cell.
        """
        least = -math.inf
        drawn = {layer: self.boxes(layer) for layer in {pair[0] for pair in SPACING}}
        for layer, box in outline:
            for (other, mine), space in SPACING.items():
                if mine != layer:
                    continue
                for fixed in drawn[other]:
                    least = max(least, right_of(fixed, box, space))
        return least

    def write(self, path):
        self.layout.write(str(path))


@dataclass
class Frame:
    height: int
    rail: int
    nwell_bottom: int
    nwell_top: int
    nwell_overhang: int
    psd_tie: tuple
    psd_pmos: tuple
    psd_overhang: int
    substrate_tie: tuple
    nwell_tie: tuple
    psd_overhang_most: int


def kit_frame():
    from ..frame import kit_frame as measured
    frame = measured()
    return Frame(
        height=um(frame.row_height),
        rail=um(frame.rail_width),
        nwell_bottom=um(frame.nwell_bottom),
        nwell_top=um(frame.nwell_top),
        nwell_overhang=um(frame.nwell_overhang),
        psd_tie=tuple(um(value) for value in frame.psd_tie_band),
        psd_pmos=(um(frame.psd_pmos_band_bottom), um(frame.psd_pmos_band_top)),
        psd_overhang=um(frame.psd_overhang),
        substrate_tie=tuple(um(value) for value in frame.substrate_tie_band),
        nwell_tie=tuple(um(value) for value in frame.nwell_tie_band),
        psd_overhang_most=um(frame.psd_overhang_largest),
    )


def nmos_band(frame):
    """Lowest and highest NMOS Activ in nm."""
    low = max(frame.substrate_tie[1] + RULES["Gat.d"] + RULES["Gat.c"], frame.psd_tie[1] + RULES["pSD.j"])
    return low, frame.nwell_bottom - RULES["NW.d"]


def pmos_band(frame):
    """Lowest and highest PMOS Activ in nm."""
    return frame.nwell_bottom + RULES["NW.c"], frame.psd_pmos[1] - RULES["pSD.i"]


def resistor_top(frame):
    """Top of the rppd poly row, clear of the NWell tie."""
    return frame.nwell_tie[0] - RULES["Sal.d"] - RULES["Sal.c"]


def strip_bottom(frame):
    """Lowest bottom of the compact frame's NWell strip that still holds the NWell tie (NW.e)."""
    return frame.nwell_tie[0] - RULES["NW.e"]


def implant_margin(frame):
    """Least distance of an rppd implant from a side of a compact cell (pSD.b past the widest kit overhang)."""
    return RULES["pSD.b"] + frame.psd_overhang_most


def side_margin(frame):
    """Least distance of PMOS Activ from a side of a full-frame cell, inside the kit's pSD overhang (pSD.c)."""
    return max(RULES["pSD.c"] - frame.psd_overhang, -(-RULES["Act.b"] // 10) * 5)


def draw_frame(canvas, frame, width, wells=None):
    """Row frame: full, or compact where `wells` gives the inner x of each NWell edge band and the strip bottom."""
    height = frame.height
    canvas.box("prBoundary", 0, 0, width, height)

    # Draw rails and their pins
    half = frame.rail // 2
    canvas.pin("VSS", "Metal1", 0, -half, width, half)
    canvas.pin("VDD", "Metal1", 0, height - half, width, height + half)

    # Draw wells and implant bands
    canvas.box("pSD", -frame.psd_overhang, frame.psd_tie[0], width + frame.psd_overhang, frame.psd_tie[1])
    if wells is None:
        canvas.box("NWell", -frame.nwell_overhang, frame.nwell_bottom, width + frame.nwell_overhang, frame.nwell_top)
        canvas.box("pSD", -frame.psd_overhang, frame.psd_pmos[0], width + frame.psd_overhang, frame.psd_pmos[1])
    else:
        left, right, strip = wells
        if left < RULES["NW.a"] or width - right < RULES["NW.a"] or frame.nwell_top - strip < RULES["NW.a"] \
                or strip > strip_bottom(frame):
            raise ValueError(f"the compact frame's NWell bands ({left}, {right}, {strip}) break NW.a or NW.e")
        canvas.box("NWell", -frame.nwell_overhang, frame.nwell_bottom, left, frame.nwell_top)
        canvas.box("NWell", right, frame.nwell_bottom, width + frame.nwell_overhang, frame.nwell_top)
        canvas.box("NWell", 0, strip, width, frame.nwell_top)

        # Continue the kit's upper pSD band over each edge band, pSD.a wide
        reach = RULES["pSD.a"] - frame.psd_overhang
        canvas.box("pSD", -frame.psd_overhang, frame.psd_pmos[0], reach, frame.psd_pmos[1])
        canvas.box("pSD", width - reach, frame.psd_pmos[0], width + frame.psd_overhang, frame.psd_pmos[1])

    # Tie substrate and NWell under the rails, one contact a site
    for bottom, top in (frame.substrate_tie, frame.nwell_tie):
        canvas.box("Activ", 0, bottom, width, top)
        for site in range(width // SITE):
            canvas.contact(site * SITE + SITE // 2, (bottom + top) // 2)


class FingerRow:
    """MOS fingers in pairs, each pair sharing the drain under a poly bridge.

    Units alternate through `units`, a list of (gate net, inner net). Columns between units carry `outer`.
    For an NMOS row the Activ starts at `base` and the gates are joined above it. A PMOS row is the mirror image,
    with the Activ ending at `base` and the gates joined below it. A mirrored NMOS row drawn with bridges=False
    stands on the bridges of the row below it, unit over unit, so that each bridge joins four gates.
    A tight row (tight=True) puts its contacts at the Activ edge away from the bridges, ends the column Metal1 at
    the last contact and encloses the gate contacts at their ends only (M1.c1 on two opposite sides), so that its
    bridges sit as near the Activ as Cnt.e allows. A tight NMOS row and a tight mirrored PMOS row can then stand
    one over the other where the sum of their fingers allows Gat.b between the bridges. Columns of a tight row
    never rise past its bridges, and only track 0 is sure to fit over its diffusion.
    A row drawn with joined=row starts on the last column of that row, which must carry its outer net, and leaves
    that column's contacts and Metal1 to it. Where the two finger widths differ, the Activ steps on that column.
    tracks sets the local y of the two Metal2 tracks over the diffusion, TRACKS unless given.
    """

    TRACKS = (165, 575)

    # Bridge poly keeps this far inside the Activ at either end of a row, whatever the gate length
    BRIDGE_INSET = RULES["Cnt.c"] + CONT + RULES["Cnt.f"]

    @classmethod
    def two_tracks(cls):
        """Narrowest finger that holds both Metal2 tracks over its diffusion."""
        return cls.TRACKS[1] + VIA_PAD_LONG // 2 + RULES["Cnt.c"] - RULES["M1.c1"]

    def __init__(self, canvas, x, base, length, finger, units, outer, floor, mirror=False, bridges=True, tight=False,
                 joined=None, tracks=None):
        self.canvas = canvas
        self.tracks = tracks or self.TRACKS
        self.bridges = bridges
        self.tight = tight
        self.joined = joined
        self.length = length
        self.finger = finger
        self.units = units
        self.outer = outer
        self.base = base
        self.floor = floor
        self.sign = -1 if mirror else 1
        self.pitch = finger_pitch(length)
        self.columns = [x + CONT // 2 + RULES["Cnt.c"] + index * self.pitch for index in range(2 * len(units) + 1)]
        self.left = self.columns[0] - CONT // 2 - RULES["Cnt.c"]
        self.right = self.columns[-1] + CONT // 2 + RULES["Cnt.c"]
        self.sd_contacts = diffusion_contacts(finger)
        self.gate_contacts = gate_contacts(length)
        span = self.sd_contacts * CONT_PITCH - RULES["Cnt.b"]
        self.contact_low = RULES["Cnt.c"] if tight else (finger - span) // 10 * 5
        self.contact_high = self.contact_low + span
        if self.sd_contacts == 0:
            raise ValueError(f"a finger of {finger} nm holds no contact")
        self.draw()

    def y(self, local):
        return self.base + self.sign * local

    def box(self, layer, x1, local1, x2, local2):
        return self.canvas.box(layer, x1, self.y(local1), x2, self.y(local2))

    def step(self):
        """Activ step on the column shared with the joined row: Act.c from the wider row's gate, Gat.d from the other's."""
        previous = self.joined
        column, edge = self.columns[0], CONT // 2 + RULES["Cnt.f"]
        low, high = (column - edge + RULES["Act.c"], column + edge - RULES["Gat.d"]) if previous.finger > self.finger \
            else (column - edge + RULES["Gat.d"], column + edge - RULES["Act.c"])
        if low > high:
            raise ValueError("the Activ of two joined rows cannot step between their gates")
        return (low + high) // 10 * 5

    @property
    def column_start(self):
        """Local y where column Metal1 starts, long enough for M1.d and clear of the rail."""
        shortest = -(-RULES["M1.d"] // CONT // 5) * 5
        return max(min(self.contact_low - RULES["M1.c1"], self.column_end - shortest), self.floor)

    @property
    def column_end(self):
        """Local y that no column Metal1 passes under a bridge."""
        if self.tight:
            return self.contact_high + RULES["M1.c1"]
        return self.finger - RULES["Cnt.c"] + RULES["M1.c1"]

    @property
    def gate_row(self):
        """Local y of the gate contacts' centre, with M1.b between the bridge Metal1 and the drain column."""
        if self.tight:
            return max(self.finger + RULES["Cnt.e"], self.column_end + RULES["M1.b"]) + CONT // 2
        return self.column_end + RULES["M1.b"] + RULES["M1.c1"] + CONT // 2

    def gate_metal(self, x1, x2):
        """Metal1 over gate contacts from x1 to x2, with the endcaps above and below, or at the ends if tight."""
        bottom = self.gate_row - CONT // 2
        if self.tight:
            self.box("Metal1", x1 - RULES["M1.c1"], bottom, x2 + RULES["M1.c1"], bottom + CONT)
        else:
            self.box("Metal1", x1, bottom - RULES["M1.c1"], x2, bottom + CONT + RULES["M1.c1"])

    def draw(self):
        finger, length = self.finger, self.length
        contact_bottom = self.gate_row - CONT // 2

        # Draw diffusion, stepped on a column shared with a row of another finger width
        if self.joined is not None and (self.joined.columns[-1] != self.columns[0] or self.joined.sign != self.sign
                                        or self.joined.base != self.base or self.joined.outer != self.outer):
            raise ValueError("a joined row must start on the last column of the row to its left, on its outer net")
        if self.joined is None or self.joined.finger == finger:
            self.activ = self.box("Activ", self.left, 0, self.right, finger)
        elif self.joined.finger > finger:
            previous, x = self.joined, self.step()
            previous.activ.box = db.Box(previous.left, min(previous.y(0), previous.y(previous.finger)),
                                        x, max(previous.y(0), previous.y(previous.finger)))
            self.activ = self.box("Activ", self.left, 0, self.right, finger)
        else:
            x = self.step()
            self.box("Activ", self.left, 0, x, self.joined.finger)
            self.activ = self.box("Activ", x, 0, self.right, finger)

        # Draw gates and their bridges
        for column in self.columns[:-1]:
            gate = column + self.pitch // 2 - length // 2
            self.box("GatPoly", gate, -RULES["Gat.c"], gate + length, contact_bottom - RULES["Cnt.d"])
        for index in range(len(self.units) if self.bridges else 0):
            centre = self.columns[2 * index + 1]
            reach = length + RULES["Cnt.f"] + CONT // 2
            self.box("GatPoly", centre - reach, contact_bottom - RULES["Cnt.d"],
                     centre + reach, contact_bottom + CONT + RULES["Cnt.d"])
            span = self.gate_contacts * CONT_PITCH - RULES["Cnt.b"]
            for number in range(self.gate_contacts):
                x = centre - span // 2 + CONT // 2 + number * CONT_PITCH
                self.canvas.contact(x, self.y(self.gate_row))
            self.gate_metal(centre - span // 2, centre + span // 2)

        # Draw source and drain contacts
        for column in self.columns if self.joined is None else self.columns[1:]:
            for number in range(self.sd_contacts):
                self.canvas.contact(column, self.y(self.contact_low + CONT // 2 + number * CONT_PITCH))
            self.box("Metal1", column - CONT // 2, self.column_start, column + CONT // 2, self.column_end)

    # Connections

    def inner(self, index):
        return self.columns[2 * index + 1]

    def outers(self):
        return self.columns[0::2]

    def column_to_track(self, column, track):
        """Via from a column to Metal2 over the diffusion, at local track 0 or 1."""
        local = self.tracks[track]
        if local + VIA_PAD_LONG // 2 > self.column_end:
            raise ValueError(f"a finger of {self.finger} nm is too narrow for Metal2 track {track}")
        if local - VIA_PAD_LONG // 2 < self.floor:
            raise ValueError(f"Metal2 track {track} at {local} nm puts its via pad under the floor of the row")
        self.canvas.via(column, self.y(local))
        return self.y(local)

    def column_up(self, column, y):
        """Metal1 from a column past the gate row to a via at absolute y."""
        if self.tight:
            raise ValueError("a column of a tight row cannot rise past its bridges")
        self.canvas.box("Metal1", column - CONT // 2, self.y(self.contact_low), column + CONT // 2, y)
        self.canvas.via(column, y)

    def column_to_rail(self, column, rail_y):
        self.canvas.box("Metal1", column - CONT // 2, self.y(self.contact_low), column + CONT // 2, rail_y)

    def bridge_via(self, index):
        """Via on a unit's gate bridge; returns its absolute y."""
        y = self.y(self.gate_row)
        self.canvas.via(self.inner(index), y, vertical=False)
        return y

    def bridge_up(self, index, y, via=True):
        x = self.inner(index)
        self.canvas.box("Metal1", x - CONT // 2, self.y(self.gate_row), x + CONT // 2, y)
        if via:
            self.canvas.via(x, y)

    def join(self, drains=None, gates=None, source=None):
        """Metal2 tracks that join the units by net, and the (x1, x2) of each, keyed by (net, y).

        drains maps an inner net to its track over the diffusion (0 or 1). gates maps a gate net to the y of its
        track, reached by a via on the bridge at the gate row and on a stub above it. source is the y of the track
        over the outer columns.
        """
        spans = {}

        def reach(net, x, y):
            low, high = spans.get((net, y), (x, x))
            spans[(net, y)] = (min(low, x), max(high, x))

        for index, (gate, inner) in enumerate(self.units):
            x = self.inner(index)
            if drains and inner in drains:
                reach(inner, x, self.column_to_track(x, drains[inner]))
            if gates and gate in gates:
                y = gates[gate]
                if y == self.y(self.gate_row):
                    self.bridge_via(index)
                else:
                    self.bridge_up(index, y)
                reach(gate, x, y)
        if source is not None:
            for column in self.outers():
                self.column_up(column, source)
                reach(self.outer, column, source)
        for (net, y), (x1, x2) in spans.items():
            self.canvas.track(y, x1, x2)
        return spans

    def tie_bridges(self, y):
        """Metal1 from every bridge to y, as wide as its contacts, so that a rail takes it without a notch."""
        span = self.gate_contacts * CONT_PITCH - RULES["Cnt.b"]
        for index in range(len(self.units)):
            x = self.inner(index)
            self.canvas.box("Metal1", x - span // 2, self.y(self.gate_row), x + span // 2, y)

    def strap(self):
        """Metal1 along the gate row joining every bridge."""
        span = self.gate_contacts * CONT_PITCH - RULES["Cnt.b"]
        self.gate_metal(self.inner(0) - span // 2, self.inner(len(self.units) - 1) + span // 2)

    def track_y(self, number):
        """Absolute y of Metal2 track number beyond the gate row (0 is at the bridges)."""
        return self.y(self.gate_row + number * TRACK_PITCH)

    def bridge_box(self):
        """Absolute (x1, y1, x2, y2) of the poly of every bridge together."""
        reach = self.length + RULES["Cnt.f"] + CONT // 2
        bottom = self.gate_row - CONT // 2 - RULES["Cnt.d"]
        ys = sorted((self.y(bottom), self.y(bottom + CONT + 2 * RULES["Cnt.d"])))
        return self.inner(0) - reach, ys[0], self.inner(len(self.units) - 1) + reach, ys[1]

    def column_box(self, column):
        """Absolute (x1, y1, x2, y2) of the Metal1 of one contact column as drawn by draw()."""
        ys = sorted((self.y(self.column_start), self.y(self.column_end)))
        return column - CONT // 2, ys[0], column + CONT // 2, ys[1]


def distance(first, second):
    """Least distance between two boxes (x1, y1, x2, y2), 0 where they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    return math.hypot(dx, dy)


def right_of(fixed, moving, space):
    """Least x shift that puts `moving` at least `space` from `fixed` without passing to its left.

    Both are boxes (x1, y1, x2, y2), `moving` drawn at shift 0. The shift is on the 5 nm grid.
    """
    dy = max(fixed[1] - moving[3], moving[1] - fixed[3], 0)
    if dy >= space:
        return -math.inf
    dx = math.ceil(math.sqrt(space * space - dy * dy))
    return -(-(fixed[2] + dx - moving[0]) // 5) * 5


def bridges_clash(first, second):
    """True where the bridges of two finger rows come nearer than Gat.b."""
    if not (first.bridges and second.bridges):
        return False
    return distance(first.bridge_box(), second.bridge_box()) < RULES["Gat.b"]


def grid_pin(canvas, net, x, bottom, turn, top, width=CONT):
    """Metal1 from a stub at x up to `turn`, across to the nearest site column and up to a pin ending at `top`."""
    grid = round(x / SITE) * SITE
    half = CONT // 2

    # Widen a short jog into one box, because offset edges a few nm apart leave a notch under M1.b
    if abs(grid - x) <= CONT:
        canvas.box("Metal1", min(x, grid) - half, bottom, max(x, grid) + half, top)
    else:
        canvas.box("Metal1", x - half, bottom, x + half, turn + CONT)
        canvas.box("Metal1", min(x, grid) - half, turn, max(x, grid) + half, turn + CONT)
    canvas.pin(net, "Metal1", grid - width // 2, turn, grid + width // 2, top)
    return grid


def levels(rows, frame):
    """y of the Metal2 levels over finger rows, from the first one that a source column reaches past the highest
    bridge Metal1 (M1.b under its via) up to the last whose via keeps M1.b under the VDD rail."""
    bridge_top = max(row.y(row.gate_row) + CONT // 2 + RULES["M1.c1"] for row in rows)
    first = bridge_top + RULES["M1.b"] + VIA_PAD_LONG // 2
    last = frame.height - frame.rail // 2 - RULES["M1.b"] - VIA_PAD_LONG // 2
    return tuple(range(first, last + 1, TRACK_PITCH))


def riser(canvas, x, bottom, top, vias=(), width=CONT):
    """Metal1 column at x from bottom to top with a via at each y of vias; returns its box."""
    box = (x - width // 2, bottom, x + width // 2, top)
    canvas.box("Metal1", *box)
    for y in vias:
        canvas.via(x, y)
    return box


class Resistor:
    """Horizontal rppd with its body from x to x + length and its poly from y to y + width."""

    HEAD = 430
    HEAD_CONT = 200
    HEAD_METAL = (130, 430)
    IMPLANT = 180

    # Head centre from the body end, and the reach of the implant past it
    CENTRE = (HEAD_METAL[0] + HEAD_METAL[1]) // 2
    REACH = HEAD + IMPLANT

    def __init__(self, canvas, x, y, width, length):
        self.x, self.y, self.width, self.length = x, y, width, length
        head = self.HEAD
        canvas.box("GatPoly", x - head, y, x + length + head, y + width)
        canvas.box("PolyRes", x, y, x + length, y + width)
        canvas.box("SalBlock", x, y - RULES["Sal.c"], x + length, y + width + RULES["Sal.c"])
        reach = head + self.IMPLANT
        for layer in ("pSD", "EXTBlock"):
            canvas.box(layer, x - reach, y - self.IMPLANT, x + length + reach, y + width + self.IMPLANT)
        canvas.box("EXTBlock", x, y - RULES["Sal.c"], x + length, y + width + RULES["Sal.c"])

        # Draw one contact bar and its Metal1 on each head
        near, far = self.HEAD_METAL
        for inner, outer in ((x - self.HEAD_CONT, x - self.HEAD_CONT - CONT),
                             (x + length + self.HEAD_CONT, x + length + self.HEAD_CONT + CONT)):
            canvas.box("Cont", inner, y + RULES["Cnt.d"], outer, y + width - RULES["Cnt.d"])
        for sign, end in ((-1, x), (1, x + length)):
            canvas.box("Metal1", end + sign * near, y + 20, end + sign * far, y + width - 20)
        self.heads = (x - (near + far) // 2, x + length + (near + far) // 2)
        self.extent = (x - reach, x + length + reach)


RAILS = ("VSS", "VDD")

# Least distance between shapes of two neighbouring columns, by layer pair
SPACING = {
    ("Activ", "Activ"): RULES["Act.b"],
    ("GatPoly", "GatPoly"): RULES["Gat.b"],
    ("GatPoly", "Activ"): RULES["Gat.d"],
    ("Activ", "GatPoly"): RULES["Gat.d"],
    ("Metal1", "Metal1"): RULES["M1.b"],
    ("Metal2", "Metal2"): RULES["M2.b"],
}


class CmosColumn:
    """One NMOS finger in the NMOS band under one PMOS finger in the NWell band, each ng=1, on one gate line.

    Call it as CmosColumn(canvas, frame, nmos, pmos, x=left, after=column, mirror=False, pad="middle") with two
    netlist Devices of equal length. When they share a gate net (an inverter), one poly gate runs through both
    fingers and its contact pad lies between the bands on the side whose nets differ, the source side, which is
    on the left unless mirrored. pad sets its height there (low, middle or high). When the gates differ (a pass
    gate), each has its own pad between the bands, the NMOS one low and right of the gate line, the PMOS one high
    and left, swapped when mirrored.

    A side whose NMOS and PMOS nets are equal is joined: on Metal1 through the gap beside a shared pad, on Metal2
    between two pads. VSS on an NMOS side, VDD on a PMOS side and a separate gate on VDD or VSS are run to their
    rails. The Activ starts at x, or at the least pitch right of the column `after` if that is further.

    Devices of ng=2 that share their gate and drain nets are drawn as two fingers each on a drain column between
    two gate lines, the sources outside. The gate lines are joined by a poly bar at the pad's height, and the
    drain join crosses the bar on Metal1.

    Afterwards side(net) is the x of the (leftmost) diffusion column on a net, pads maps each gate net to its
    Metal1 box, joins maps each joined net to (x, bottom, top, layer), and columns maps ("nmos" or "pmos", net) to
    the Metal1 box over that diffusion column. Boxes are (x1, y1, x2, y2) in nm.
    """

    def __init__(self, canvas, frame, nmos, pmos, x=0, after=None, mirror=False, pad="middle"):
        for device in (nmos, pmos):
            if device.ng not in (1, 2):
                raise ValueError(f"{device.name}: ng = {device.ng}, and a CMOS column draws one or two fingers")
        if nmos.l != pmos.l:
            raise ValueError(f"{nmos.name} and {pmos.name} must have one length to share a column")
        self.fingers = nmos.ng
        if pmos.ng != nmos.ng:
            raise ValueError(f"{nmos.name} and {pmos.name} must have one finger count to share a column")
        if self.fingers == 2 and (nmos.nets["g"] != pmos.nets["g"] or nmos.nets["d"] != pmos.nets["d"]):
            raise ValueError(f"{nmos.name} and {pmos.name}: two fingers each are drawn only on one gate and one drain")
        self.canvas = canvas
        self.frame = frame
        self.nmos, self.pmos = nmos, pmos
        self.length = nmos.l
        self.sign = -1 if mirror else 1
        self.local = []
        self.offset = self.length // 2 + RULES["Cnt.f"] + CONT // 2
        self.half = self.fingers * self.offset + CONT // 2 + RULES["Cnt.c"]

        # Set the diffusion columns (x, side) and the gate lines; two fingers put the drain side in the middle
        if self.fingers == 1:
            self.positions = ((-self.offset, 0), (self.offset, 1))
            self.gates = (0,)
        else:
            self.positions = ((-2 * self.offset, 0), (0, 1), (2 * self.offset, 0))
            self.gates = (-self.offset, self.offset)

        # Check both fingers against their bands
        low, high = nmos_band(frame)
        p_low, p_high = pmos_band(frame)
        widths = {}
        for device, band, name in ((nmos, high - low, "NMOS"), (pmos, p_high - p_low, "PMOS")):
            width = widths[name] = round(device.w / device.ng / 5) * 5
            if width > band:
                raise ValueError(f"{device.name}: a finger of {width / 1000:.3f} um does not fit the {name} band, "
                                 f"whose largest finger is {band / 1000:.3f} um")
            if diffusion_contacts(width) == 0:
                raise ValueError(f"{device.name}: a finger of {width} nm holds no contact")
        self.n_span = (low, low + widths["NMOS"])
        self.p_span = (p_high - widths["PMOS"], p_high)

        # Put equal nets on one side; the NMOS source is on the left
        n_sides = (nmos.nets["s"], nmos.nets["d"])
        p_sides = (pmos.nets["s"], pmos.nets["d"])
        if self.fingers == 1 and (p_sides[0] == n_sides[1] or p_sides[1] == n_sides[0]):
            p_sides = p_sides[::-1]
        self.n_sides, self.p_sides = n_sides, p_sides
        joined = [index for index in (0, 1) if n_sides[index] == p_sides[index]]

        self.diffusion()
        shared = nmos.nets["g"] == pmos.nets["g"]
        if shared:
            self.shared_gate(joined, pad)
        else:
            self.separate_gates(joined)
        self.rails()

        # Place and draw
        centre = x + self.half
        if after is not None:
            centre = max(centre, self.least_centre(after))
        self.x = -(-centre // 5) * 5
        self.outline = []
        for layer, box in self.local:
            placed = self.place(box)
            self.outline.append((layer, placed))
            canvas.box(layer, *placed)
        self.left, self.right = self.x - self.half, self.x + self.half
        self.extent = (min(box[0] for _, box in self.outline), max(box[2] for _, box in self.outline))
        self.pads = {net: self.place(box) for net, box in self.pad_boxes.items()}
        self.joins = {}
        for net, (local_x, bottom, top, layer) in self.join_spans.items():
            self.joins[net] = (self.x + self.sign * local_x, bottom, top, layer)
        self.columns = {key: self.place(box) for key, box in self.column_boxes.items()}

    def place(self, box):
        x1, y1, x2, y2 = box
        x1, x2 = sorted((self.x + self.sign * x1, self.x + self.sign * x2))
        return (x1, y1, x2, y2)

    def add(self, layer, x1, y1, x2, y2):
        self.local.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def side(self, net):
        for x, index in self.positions:
            if net in (self.n_sides[index], self.p_sides[index]):
                return self.x + self.sign * x
        raise KeyError(f"no diffusion of {self.nmos.name}/{self.pmos.name} on {net}")

    def least_centre(self, after):
        """Least gate x that keeps every layer of this column clear of the column to its left."""
        least = -10**9
        for layer, box in self.local:
            x1 = min(self.sign * box[0], self.sign * box[2])
            for other, placed in after.outline:
                space = SPACING.get((other, layer))
                if space is None or placed[1] - box[3] >= space or box[1] - placed[3] >= space:
                    continue
                least = max(least, placed[2] + space - x1)
        return least

    def diffusion(self):
        """Activ, contacts and column Metal1 of both fingers."""
        self.column_boxes = {}
        self.metal = {}
        shortest = -(-RULES["M1.d"] // CONT // 5) * 5
        for kind, (bottom, top), sides in (("nmos", self.n_span, self.n_sides), ("pmos", self.p_span, self.p_sides)):
            self.add("Activ", -self.half, bottom, self.half, top)
            count = diffusion_contacts(top - bottom)
            span = count * CONT_PITCH - RULES["Cnt.b"]
            inset = (top - bottom - span) // 10 * 5
            first = bottom + inset if kind == "nmos" else top - inset - span
            low, high = first - RULES["M1.c1"], first + span + RULES["M1.c1"]

            # Lengthen short columns away from the gap, for M1.d
            if high - low < shortest:
                if kind == "nmos":
                    low = high - shortest
                else:
                    high = low + shortest
            self.metal[kind] = (low, high)
            for x, index in self.positions:
                for number in range(count):
                    y = first + CONT // 2 + number * CONT_PITCH
                    self.add("Cont", x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
                box = (x - CONT // 2, low, x + CONT // 2, high)
                self.add("Metal1", *box)
                self.column_boxes[(kind, sides[index])] = box

    def shared_gate(self, joined, height):
        """One gate line through both fingers, its pad on the side that is not joined."""
        nmos, pmos = self.nmos, self.pmos
        if len(joined) == 2:
            raise ValueError(f"{nmos.name} and {pmos.name} share a gate and both diffusion nets")
        length = self.length
        n_bottom, n_top = self.n_span
        p_bottom, p_top = self.p_span
        for gate in self.gates:
            self.add("GatPoly", gate - length // 2, n_bottom - RULES["Gat.c"], gate + length // 2,
                     p_top + RULES["Gat.c"])

        # Find the pad height between the column metals and the Activ
        lowest = max(self.metal["nmos"][1] + RULES["M1.b"] + RULES["M1.c1"], n_top + RULES["Cnt.e"])
        highest = min(self.metal["pmos"][0] - RULES["M1.b"] - RULES["M1.c1"] - CONT, p_bottom - RULES["Cnt.e"] - CONT)
        if lowest > highest:
            raise ValueError(f"{nmos.name}/{pmos.name}: the fingers leave no room for a gate pad between the bands")
        y = {"low": lowest, "high": highest, "middle": (lowest + highest) // 10 * 5}[height]

        # Draw the pad beside the gate line, contacts inside its outer edge (Cnt.d)
        count = gate_contacts(length)
        span = count * CONT_PITCH - RULES["Cnt.b"]
        edge = length // 2 - RULES["Cnt.d"]
        side = 1 if joined == [0] else -1
        anchor = self.gates[-1] if side == 1 else self.gates[0]
        inner, outer = anchor - side * edge, anchor - side * edge + side * span
        x1, x2 = min(inner, outer), max(inner, outer)
        for number in range(count):
            x = x1 + CONT // 2 + number * CONT_PITCH
            self.add("Cont", x - CONT // 2, y, x + CONT // 2, y + CONT)
        self.add("GatPoly", x1 - RULES["Cnt.d"], y - RULES["Cnt.d"], x2 + RULES["Cnt.d"], y + CONT + RULES["Cnt.d"])
        box = (x1, y - RULES["M1.c1"], x2, y + CONT + RULES["M1.c1"])
        self.add("Metal1", *box)
        self.pad_boxes = {nmos.nets["g"]: box}
        if self.fingers == 2:
            self.add("GatPoly", self.gates[0] - length // 2, y - RULES["Cnt.d"], self.gates[1] + length // 2,
                     y + CONT + RULES["Cnt.d"])

        # Join the other side on Metal1 through the gap
        self.join_spans = {}
        for index in joined:
            x = next(x for x, number in self.positions if number == index)
            self.add("Metal1", x - CONT // 2, self.metal["nmos"][0], x + CONT // 2, self.metal["pmos"][1])
            self.join_spans[self.n_sides[index]] = (x, self.metal["nmos"][0], self.metal["pmos"][1], "Metal1")

    def separate_gates(self, joined):
        """Two gate lines, each with its own pad: the NMOS pad low and right, the PMOS pad high and left."""
        nmos, pmos = self.nmos, self.pmos
        length = self.length
        n_bottom, n_top = self.n_span
        p_bottom, p_top = self.p_span
        count = gate_contacts(length)
        span = count * CONT_PITCH - RULES["Cnt.b"]

        # Keep the pads Gat.b apart and a rail strip at their outer ends clear of the via pads on the columns
        inner = max(RULES["Gat.b"] // 2 + RULES["Cnt.d"],
                    self.offset + VIA_PAD_WIDE // 2 + RULES["M1.b"] + CONT - RULES["M1.c1"] - span)
        outer = inner + span + RULES["M1.c1"]

        # Set the pad heights; the pads overlap each other's gate stubs, so they sit Gat.a + Gat.b apart
        n_y = max(self.metal["nmos"][1] + RULES["M1.b"], n_top + RULES["Cnt.e"])
        p_y = min(self.metal["pmos"][0] - RULES["M1.b"] - CONT, p_bottom - RULES["Cnt.e"] - CONT)
        if p_y - n_y < RULES["Gat.a"] + RULES["Gat.b"]:
            short = RULES["Gat.a"] + RULES["Gat.b"] - (p_y - n_y)
            raise ValueError(f"{nmos.name}/{pmos.name}: fingers of {nmos.w / 1000:.3f} and {pmos.w / 1000:.3f} um leave "
                             f"no room for two gate pads between the bands; together they must be "
                             f"{short / 1000:.3f} um narrower")

        self.pad_boxes = {}
        stub = RULES["Gat.a"]
        top = RULES["Cnt.d"] + CONT + RULES["Cnt.d"]
        for device, side, y in ((nmos, 1, n_y), (pmos, -1, p_y)):
            x1, x2 = sorted((side * inner, side * (inner + span)))
            for number in range(count):
                x = x1 + CONT // 2 + number * CONT_PITCH
                self.add("Cont", x - CONT // 2, y, x + CONT // 2, y + CONT)
            pad_bottom = y - RULES["Cnt.d"]
            self.add("GatPoly", x1 - RULES["Cnt.d"], pad_bottom, x2 + RULES["Cnt.d"], pad_bottom + top)
            box = (min(side * (inner - RULES["M1.c1"]), side * outer), y,
                   max(side * (inner - RULES["M1.c1"]), side * outer), y + CONT)
            self.add("Metal1", *box)
            self.pad_boxes[device.nets["g"]] = box

            # Run the gate line to the pad on a stub Gat.a high, at the pad's edge away from the other gate
            if device is nmos:
                self.add("GatPoly", -length // 2, pad_bottom, side * (inner - RULES["Cnt.d"]), pad_bottom + stub)
                self.add("GatPoly", -length // 2, n_bottom - RULES["Gat.c"], length // 2, pad_bottom + stub)
            else:
                self.add("GatPoly", length // 2, pad_bottom + top - stub, side * (inner - RULES["Cnt.d"]),
                         pad_bottom + top)
                self.add("GatPoly", -length // 2, pad_bottom + top - stub, length // 2, p_top + RULES["Gat.c"])

            # Tie a gate on a rail with a strip from the pad's outer end
            net = device.nets["g"]
            if net in RAILS:
                end = 0 if net == "VSS" else self.frame.height
                self.add("Metal1", side * (outer - CONT), y, side * outer, end)

        # Join equal sides on Metal2, the vias at the inner ends of the column metals
        self.join_spans = {}
        n_via = self.metal["nmos"][1] - VIA_PAD_LONG // 2
        p_via = self.metal["pmos"][0] + VIA_PAD_LONG // 2
        reach = VIA // 2 + RULES["M2.c1"]
        for index in joined:
            x = (2 * index - 1) * self.offset
            for y in (n_via, p_via):
                self.add("Via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
                self.add("Metal1", x - VIA_PAD_WIDE // 2, y - VIA_PAD_LONG // 2, x + VIA_PAD_WIDE // 2,
                         y + VIA_PAD_LONG // 2)
            self.add("Metal2", x - TRACK // 2, n_via - reach, x + TRACK // 2, p_via + reach)
            self.join_spans[self.n_sides[index]] = (x, n_via - reach, p_via + reach, "Metal2")

    def rails(self):
        """Column Metal1 from VSS on an NMOS side and VDD on a PMOS side to its rail."""
        for x, index in self.positions:
            if self.n_sides[index] == "VSS":
                self.add("Metal1", x - CONT // 2, 0, x + CONT // 2, self.metal["nmos"][1])
            if self.p_sides[index] == "VDD":
                self.add("Metal1", x - CONT // 2, self.metal["pmos"][0], x + CONT // 2, self.frame.height)
