"""plk_bias_1 layout"""

from .draw import (Canvas, FingerRow, Resistor, SITE, TRACK, TRACK_PITCH, VIA_PAD_LONG, VIA_PAD_WIDE, draw_frame,
                   expect, nmos_band, pmos_band, resistor_top)
from .rules import RULES, CONT, fingers, ceil_to

CELL = "plk_bias_1"
FRAME = "full"
DIRECTIONS = {"VBN": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
DEVICE_GAP = 300

# Riser centre from the Activ edge of a row: the column Metal1 ends 70 nm inside, then M1.b and half a via pad
RISER_GAP = 70 + RULES["M1.b"] + VIA_PAD_WIDE // 2

# Head centre to body end, head Metal1 span and the body pitch of two resistors in a row
HEAD_CENTRE = sum(Resistor.HEAD_METAL) // 2
HEAD_HALF = (Resistor.HEAD_METAL[1] - Resistor.HEAD_METAL[0]) // 2
RESISTOR_GAP = 2 * Resistor.HEAD + RULES["Gat.b"]

# Keep the EXTBlock of the first resistor this far from the cell edge, so that abutted cells keep EXTB.b
EDGE_EXTBLOCK = 160


def nets_of(devices):
    """Net names of the bias cell, checked against the topology the layout draws."""
    m = {number: devices[f"XM{number}"] for number in range(1, 9)}
    r = {number: devices[f"XR{number}"] for number in range(1, 6)}
    nets = {
        "rep": m[1].nets["d"], "vdd": m[1].nets["g"], "rs": m[1].nets["s"], "ckh": m[2].nets["g"],
        "rt": m[2].nets["s"], "vbn": m[3].nets["g"], "vss": m[3].nets["s"], "amp": m[4].nets["d"],
        "as": m[4].nets["s"], "ref": m[5].nets["g"],
    }
    n = nets
    expect(m[2].nets["d"] == n["rs"] and m[3].nets["d"] == n["rt"], "XM1, XM2 and XM3 must form one stack")
    expect(m[4].nets["g"] == n["rep"] and m[5].nets["s"] == n["as"] and m[5].nets["d"] == n["vbn"],
           "XM4 and XM5 must be the amplifier pair on rep and ref, driving VBN")
    expect(m[6].nets["d"] == m[6].nets["g"] == m[7].nets["g"] == n["amp"] and m[7].nets["d"] == n["vbn"]
           and m[6].nets["s"] == m[7].nets["s"] == n["vdd"], "XM6 and XM7 must be the mirror from amp to VBN")
    expect(m[8].nets["g"] == n["vbn"] and m[8].nets["d"] == m[8].nets["s"] == n["vss"],
           "XM8 must be the MOS capacitor from VBN to VSS")
    chain = ((1, "rep", "vdd"), (2, "vdd", "ckh"), (3, "ckh", "ref"), (4, "ref", "vss"), (5, "vss", "as"))
    for number, left, right in chain:
        ends = {r[number].nets["p"], r[number].nets["m"]}
        expect(ends == {n[left], n[right]}, f"XR{number} must join {n[left]} and {n[right]}")
    return m, r, nets


class Row:
    """Resistors in one poly row, head to head, each tuple a resistor and the nets of its left and right heads."""

    def __init__(self, canvas, x, y, chain):
        self.canvas = canvas
        self.y = y
        self.resistors = []
        for device, left, right in chain:
            resistor = Resistor(canvas, x, y, device.w, device.l)
            self.resistors.append((resistor, left, right))
            x += device.l + RESISTOR_GAP
        self.width = max(device.w for device, left, right in chain)
        self.centre = y + self.width // 2

    def heads(self, net):
        """Centres of every head on net."""
        found = []
        for resistor, left, right in self.resistors:
            if left == net:
                found.append(resistor.heads[0])
            if right == net:
                found.append(resistor.heads[1])
        return found

    def join(self):
        """Metal1 across each gap between two heads of one net; returns each joint's x span."""
        joints = {}
        for (first, _, net), (second, other, _) in zip(self.resistors, self.resistors[1:]):
            if net != other:
                continue
            x1, x2 = first.heads[1] - HEAD_HALF, second.heads[0] + HEAD_HALF
            self.canvas.box("Metal1", x1, self.y + 20, x2, self.y + self.width - 20)
            joints[net] = (x1, x2)
        return joints

    def end(self):
        return self.resistors[-1][0].extent[1]


def riser(canvas, x, y1, y2):
    canvas.box("Metal1", x - CONT // 2, min(y1, y2), x + CONT // 2, max(y1, y2))


def jog(canvas, x, y, target):
    """Metal1 along the head row from a riser at x to a head or joint at target."""
    half = CONT // 2 + RULES["M1.c1"]
    canvas.box("Metal1", min(x, target) - CONT // 2, y - half, max(x, target) + CONT // 2, y + half)


def draw(devices, frame):
    canvas = Canvas(CELL)
    low, high = nmos_band(frame)
    p_low, p_high = pmos_band(frame)
    m, r, n = nets_of(devices)

    # Check fingers against the bands
    most = high - low
    counts = {}
    for number in (1, 2, 3, 4, 5, 8):
        least = FingerRow.two_tracks() if number in (1, 2) else 0
        counts[number] = fingers(m[number], most, least)
    expect(m[6].w == m[7].w and m[6].l == m[7].l and m[6].ng == m[7].ng,
           "XM6 and XM7 must be equal, because they are drawn as one merged device")
    counts[6] = fingers(m[6], p_high - p_low, FingerRow.two_tracks(), band="PMOS")

    # Place the NMOS rows, stack first, then the amplifier pair with its drain risers
    floor = frame.rail // 2 + RULES["M1.b"] - low
    x_rep = EDGE_EXTBLOCK + Resistor.HEAD + Resistor.IMPLANT - HEAD_CENTRE + 10

    def place(x, number, gate, inner, outer):
        count, finger = counts[number]
        device = m[number]
        return FingerRow(canvas, x, low, device.l, finger, [(n[gate], n[inner])] * (count // 2), n[outer], floor)

    data = place(x_rep + RISER_GAP, 1, "vdd", "rep", "rs")
    clock = place(data.right + DEVICE_GAP, 2, "ckh", "rt", "rs")
    tail = place(clock.right + DEVICE_GAP, 3, "vbn", "rt", "vss")
    plus = place(tail.right + DEVICE_GAP, 4, "rep", "amp", "as")
    x_amp = plus.right + RISER_GAP
    minus = place(x_amp + RISER_GAP, 5, "ref", "vbn", "as")
    x_pin = ceil_to(minus.right, SITE)
    cap = place(minus.right + DEVICE_GAP, 8, "vbn", "vss", "vss")
    nmos = (data, clock, tail, plus, minus, cap)

    # Place the resistors head to head over the stack
    y_r = resistor_top(frame) - max(resistor.w for resistor in r.values())
    chain = [(r[1], n["rep"], n["vdd"]), (r[2], n["vdd"], n["ckh"]), (r[3], n["ckh"], n["ref"]),
             (r[4], n["ref"], n["vss"]), (r[5], n["vss"], n["as"])]
    loads = Row(canvas, x_rep + HEAD_CENTRE, y_r, chain)
    joints = loads.join()
    y_head = loads.centre
    x_as = loads.heads(n["as"])[0]

    # Place the mirror at the right, over the MOS capacitor
    x_mirror = x_as + HEAD_HALF + RULES["M1.b"] + VIA_PAD_WIDE // 2
    count, finger = counts[6]
    units = [(n["amp"], n["amp"]), (n["amp"], n["vbn"])] * (count // 2)
    p_floor = p_high - (frame.height - frame.rail // 2 - RULES["M1.b"])
    mirror = FingerRow(canvas, x_mirror + RISER_GAP, p_high, m[6].l, finger, units, n["vdd"], p_floor, mirror=True)

    # Keep the mirror's gate bridges clear of the NMOS bridges below
    mirror_bottom = mirror.y(mirror.gate_row) - CONT // 2 - RULES["Cnt.d"]
    for below in nmos:
        if below.right <= mirror.left or below.left >= mirror.right:
            continue
        top = below.y(below.gate_row) + CONT // 2 + RULES["Cnt.d"]
        if mirror_bottom - top < RULES["Gat.b"]:
            largest = finger - (top + RULES["Gat.b"] - mirror_bottom)
            raise ValueError(f"XM6, XM7: fingers of {finger / 1000:.3f} um reach the NMOS gate bridges below; "
                             f"the largest PMOS finger over them is {largest / 1000:.3f} um")

    width = ceil_to(max(mirror.right, cap.right, loads.end() + EDGE_EXTBLOCK) + 200, SITE)
    draw_frame(canvas, frame, width)
    vdd_low = frame.height - frame.rail // 2

    # Set the Metal2 levels: two tracks over the diffusion, VBN, two levels above it and the head row
    y_t0, y_t1 = low + FingerRow.TRACKS[0], low + FingerRow.TRACKS[1]
    column_tops = max(row.y(row.column_end) for row in nmos)
    bridge_tops = max(row.y(row.gate_row) + CONT // 2 + RULES["M1.c1"] for row in nmos)
    y_vbn = max(y_t1 + TRACK_PITCH, column_tops + RULES["M1.b"] + VIA_PAD_LONG // 2)
    y_l1 = max(y_vbn + TRACK_PITCH, bridge_tops + RULES["M1.b"] + VIA_PAD_LONG // 2)
    y_l2 = y_l1 + TRACK_PITCH
    if y_head - y_l2 < TRACK_PITCH:
        raise ValueError("the NMOS fingers leave no room for two Metal2 levels under the resistors")

    # Join the stack: rep, rs and rt over the diffusion
    for index in range(len(data.units)):
        data.column_to_track(data.inner(index), 0)
    for column in data.outers() + clock.outers():
        data.column_to_track(column, 1)
    for index in range(len(clock.units)):
        clock.column_to_track(clock.inner(index), 0)
    for index in range(len(tail.units)):
        tail.column_to_track(tail.inner(index), 0)
    canvas.track(y_t0, x_rep, data.inner(len(data.units) - 1))
    canvas.track(y_t1, data.outers()[0], clock.outers()[-1])
    canvas.track(y_t0, clock.inner(0), tail.inner(len(tail.units) - 1))
    x_rt = (clock.inner(0) + tail.inner(len(tail.units) - 1)) // 2
    canvas.text("Metal2.text", n["rt"], x_rt, y_t0)

    # Tie the tail and capacitor to VSS
    for column in tail.outers():
        tail.column_to_rail(column, 0)
    for column in cap.columns:
        cap.column_to_rail(column, 0)

    # Strap the gates of each stack row
    for gated in (data, clock, tail, cap):
        gated.strap()

    # Bring rep up to XR1 and across to the XM4 gates
    canvas.via(x_rep, y_t0)
    riser(canvas, x_rep, y_t0, y_r + 20)
    canvas.via(x_rep, y_l1)
    for index in range(len(plus.units)):
        plus.bridge_up(index, y_l1)
    canvas.track(y_l1, x_rep, plus.inner(len(plus.units) - 1))

    # Hold the XM1 gates at VDD through the joint of XR1 and XR2
    low_x, high_x = joints[n["vdd"]]
    canvas.box("Metal1", low_x, y_r + 20, high_x, vdd_low)
    index = min(range(len(data.units)), key=lambda k: abs(data.inner(k) - (low_x + high_x) // 2))
    data.bridge_up(index, y_head, via=False)
    jog(canvas, data.inner(index), y_head, (low_x + high_x) // 2)

    # Bring ckh up to the joint of XR2 and XR3
    low_x, high_x = joints[n["ckh"]]
    index = min(range(len(clock.units)), key=lambda k: abs(clock.inner(k) - (low_x + high_x) // 2))
    clock.bridge_up(index, y_head, via=False)
    jog(canvas, clock.inner(index), y_head, (low_x + high_x) // 2)

    # Bring the VSS joint of XR4 and XR5 down to the first capacitor column
    low_x, high_x = joints[n["vss"]]
    x_vss = cap.outers()[0]
    riser(canvas, x_vss, cap.y(cap.contact_low), y_head)
    jog(canvas, x_vss, y_head, (low_x + high_x) // 2)

    # Join the amplifier sources to XR5 on the second level
    for source in (plus, minus):
        for column in source.outers():
            source.column_up(column, y_l2)
    canvas.via(x_as, y_l2)
    canvas.box("Metal1", x_as - VIA_PAD_WIDE // 2, y_l2, x_as + VIA_PAD_WIDE // 2, y_r + 20)
    canvas.track(y_l2, plus.outers()[0], x_as)

    # Bring ref from the joint of XR3 and XR4 to the XM5 gates along the head row
    low_x, high_x = joints[n["ref"]]
    canvas.via((low_x + high_x) // 2, y_head)
    for index in range(len(minus.units)):
        minus.bridge_up(index, y_head)
    canvas.track(y_head, (low_x + high_x) // 2, minus.inner(len(minus.units) - 1))

    # Carry amp from the XM4 drains to the mirror on the first level
    for index in range(len(plus.units)):
        plus.column_to_track(plus.inner(index), 0)
    canvas.track(y_t0, plus.inner(0), x_amp)
    canvas.via(x_amp, y_t0)
    riser(canvas, x_amp, y_t0, y_l1)
    canvas.via(x_amp, y_l1)
    canvas.track(y_l1, x_amp, x_mirror)

    # Wire the mirror: sources to VDD, XM6 as a diode, XM7 drains to VBN
    for column in mirror.outers():
        mirror.column_to_rail(column, vdd_low)
    mirror.strap()
    y_strap = mirror.y(mirror.gate_row)
    half = CONT // 2 + RULES["M1.c1"]
    canvas.box("Metal1", x_mirror - CONT // 2, y_strap - half, mirror.inner(0), y_strap + half)
    amp_columns = [mirror.inner(k) for k, unit in enumerate(mirror.units) if unit[1] == n["amp"]]
    vbn_columns = [mirror.inner(k) for k, unit in enumerate(mirror.units) if unit[1] == n["vbn"]]
    for column in amp_columns:
        y_amp = mirror.column_to_track(column, 0)
    for column in vbn_columns:
        y_vbn_top = mirror.column_to_track(column, 1)
    riser(canvas, x_mirror, y_l1, y_amp)
    canvas.via(x_mirror, y_l1)
    canvas.via(x_mirror, y_amp)
    canvas.track(y_amp, x_mirror, amp_columns[-1])
    canvas.track(y_vbn_top, vbn_columns[0], vbn_columns[-1])

    # Join VBN: XM5 drains, the pin, the tail and capacitor gates and the XM7 drains
    for index in range(len(minus.units)):
        minus.column_to_track(minus.inner(index), 0)
    canvas.track(y_t0, minus.inner(0), x_pin)
    tail.bridge_up(len(tail.units) - 1, y_vbn)
    cap.bridge_up(0, y_vbn)
    canvas.track(y_vbn, tail.inner(len(tail.units) - 1), vbn_columns[0])
    canvas.box("Metal2", vbn_columns[0] - TRACK // 2, y_vbn, vbn_columns[0] + TRACK // 2, y_vbn_top)
    canvas.pin(n["vbn"], "Metal2", x_pin - TRACK // 2, y_t0 - TRACK // 2, x_pin + TRACK // 2, y_vbn + TRACK // 2)

    rows = {"XM1": data, "XM2": clock, "XM3": tail, "XM4": plus, "XM5": minus, "XM8": cap, "XM6/XM7": mirror}
    return canvas, width, rows
