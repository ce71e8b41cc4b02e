"""plk_c2d_1 layout"""

from .draw import (Canvas, CmosColumn, FingerRow, Resistor, SITE, TRACK, VIA_PAD_LONG, VIA_PAD_WIDE, draw_frame, expect,
                   nmos_band, resistor_top, side_margin)
from .rules import RULES, CONT, fingers, ceil_to

CELL = "plk_c2d_1"
FRAME = "full"
DIRECTIONS = {"A": "INPUT", "X": "OUTPUT", "X_N": "OUTPUT", "VBN": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}

# Shift the outer rppd heads 10 nm inwards off the pin tracks, so that the EXTBlock of two abutted cells keeps EXT.b
EDGE_SHIFT = 10

# Head Metal1 and implant reach of a resistor, from the centre of its outer head
HEAD_REACH = (Resistor.HEAD_METAL[1] - Resistor.HEAD_METAL[0]) // 2
IMPLANT_REACH = Resistor.HEAD + Resistor.IMPLANT - sum(Resistor.HEAD_METAL) // 2


def nets_of(devices):
    """Net names of the converter, checked against the topology that the layout draws."""
    d = devices
    n = {
        "a": d["XN1"].nets["g"], "ab": d["XN1"].nets["d"], "gate": d["XN2"].nets["d"], "ad": d["XN4"].nets["g"],
        "gate_n": d["XN4"].nets["d"], "src": d["XM1"].nets["s"], "vbn": d["XM4"].nets["g"],
        "out": d["XM2"].nets["d"], "out_n": d["XM1"].nets["d"],
    }
    for number, (inner, outer) in {1: ("a", "ab"), 2: ("ab", "gate"), 4: ("ad", "gate_n")}.items():
        nmos, pmos = d[f"XN{number}"], d[f"XP{number}"]
        expect(nmos.nets["g"] == pmos.nets["g"] == n[inner] and nmos.nets["d"] == pmos.nets["d"] == n[outer]
               and nmos.nets["s"] == "VSS" and pmos.nets["s"] == "VDD",
               f"XN{number} and XP{number} must be the inverter from {n[inner]} to {n[outer]}")
    nmos, pmos = d["XN3"], d["XP3"]
    expect({nmos.nets["d"], nmos.nets["s"]} == {pmos.nets["d"], pmos.nets["s"]} == {n["a"], n["ad"]}
           and nmos.nets["g"] == "VDD" and pmos.nets["g"] == "VSS",
           f"XN3 and XP3 must be the pass gate from {n['a']} to {n['ad']}, always on")
    pair = d["XM1"], d["XM2"]
    expect(pair[0].nets["g"] == n["gate"] and pair[1].nets["g"] == n["gate_n"] and pair[1].nets["s"] == n["src"],
           "XM1 and XM2 must be the pair on gate and gate_n with one source")
    expect((pair[0].w, pair[0].l, pair[0].ng) == (pair[1].w, pair[1].l, pair[1].ng),
           "XM1 and XM2 must be equal, because they are drawn as one merged device")
    expect(d["XM4"].nets["d"] == n["src"] and d["XM4"].nets["s"] == "VSS", "XM4 must be the pair's tail")
    drawn = {f"X{kind}{number}" for kind in "NP" for number in range(1, 5)} | {"XM1", "XM2", "XM4", "XR1", "XR2"}
    expect(set(d) == drawn, f"the layout draws {', '.join(sorted(drawn))}, not {', '.join(sorted(set(d) ^ drawn))}")
    loads = {}
    for name in ("XR1", "XR2"):
        ends = {d[name].nets["p"], d[name].nets["m"]}
        expect("VDD" in ends and len(ends) == 2, f"{name} must be a load from VDD")
        loads[(ends - {"VDD"}).pop()] = d[name]
    expect(set(loads) == {n["out"], n["out_n"]}, "XR1 and XR2 must load X and X_N")
    return n, loads


def draw(devices, frame):
    canvas = Canvas(CELL)
    base, activ_top = nmos_band(frame)
    poly_top = resistor_top(frame)
    n, loads = nets_of(devices)
    d = devices
    y_r = poly_top - max(load.w for load in loads.values())
    vdd_low = frame.height - frame.rail // 2

    # Check fingers against the NMOS band, the pair wide enough for two drain tracks
    most = activ_top - base
    pair_fingers, pair_finger = fingers(d["XM1"], most, FingerRow.two_tracks())
    tail_fingers, tail_finger = fingers(d["XM4"], most)

    # Place the CMOS columns: gate_n inverter, pass gate, then the two inverters from A
    inverter_n = CmosColumn(canvas, frame, d["XN4"], d["XP4"], x=side_margin(frame), mirror=True, pad="low")
    passing = CmosColumn(canvas, frame, d["XN3"], d["XP3"], after=inverter_n,
                         mirror=d["XN3"].nets["s"] != n["ad"])

    # Move the first inverter right until its pad holds a pin on the site grid
    trial = CmosColumn(Canvas(CELL), frame, d["XN1"], d["XP1"], after=passing, mirror=True, pad="high")
    pad = trial.pads[n["a"]]
    x_a = ceil_to(pad[0] + CONT // 2, SITE)
    shift = max(0, x_a + CONT // 2 - pad[2])
    inverter_a = CmosColumn(canvas, frame, d["XN1"], d["XP1"], x=trial.left + shift, mirror=True, pad="high")
    inverter_ab = CmosColumn(canvas, frame, d["XN2"], d["XP2"], after=inverter_a, pad="low")
    columns = (inverter_n, passing, inverter_a, inverter_ab)

    # Place the X_N pin clear of the last drain and of the via that takes gate off it. The via sits off the drain's
    # right edge, so that its wider pad keeps M1.b from the inverter's own pad.
    x_gate = inverter_ab.side(n["gate"])
    x_gate_via = x_gate + VIA_PAD_WIDE // 2 - CONT // 2
    x_out_n = ceil_to(max(x_gate + CONT // 2 + RULES["M1.b"] + VIA_PAD_WIDE // 2,
                          x_gate_via + VIA_PAD_WIDE // 2 + RULES["M1.b"] + CONT // 2), SITE)

    # Place the X_N load with its head over the pin, or further right to keep the head and implant off the column
    x_head = max(x_out_n + EDGE_SHIFT, x_gate + CONT // 2 + RULES["M1.b"] + HEAD_REACH,
                 inverter_ab.right + IMPLANT_REACH)
    expect(x_head - HEAD_REACH <= x_out_n + CONT // 2, "the X_N load's head does not reach its pin")
    left = Resistor(canvas, x_head + sum(Resistor.HEAD_METAL) // 2, y_r, loads[n["out_n"]].w, loads[n["out_n"]].l)

    # Place the pair, interleaved, and the tail on the pair's last source column
    floor = frame.rail // 2 + RULES["M1.b"] - base
    x = x_out_n + VIA_PAD_WIDE // 2 + RULES["M1.b"] + VIA_PAD_WIDE // 2 - CONT // 2 - RULES["Cnt.c"]
    units = []
    for index in range(pair_fingers):
        device = d["XM1"] if index % 2 == 0 else d["XM2"]
        units.append((device.nets["g"], device.nets["d"]))
    row = FingerRow(canvas, x, base, d["XM1"].l, pair_finger, units, n["src"], floor)
    tail = FingerRow(canvas, row.columns[-1] - CONT // 2 - RULES["Cnt.c"], base, d["XM4"].l, tail_finger,
                     [(n["vbn"], "VSS")] * (tail_fingers // 2), n["src"], floor, joined=row)
    x_out = ceil_to(tail.right - RULES["Cnt.c"] + RULES["M1.b"] + VIA_PAD_WIDE // 2, SITE)

    # Place the X load at the right, its VDD head clear of the pair
    load = loads[n["out"]]
    right = Resistor(canvas, x_out - EDGE_SHIFT - sum(Resistor.HEAD_METAL) // 2 - load.l, y_r, load.w, load.l)
    width = ceil_to(max(x_out + SITE, right.extent[1]), SITE)
    expect(left.extent[1] <= right.extent[0] and right.heads[0] - HEAD_REACH - RULES["M1.b"] >= row.right,
           "the X load overlaps the X_N load or the pair")
    draw_frame(canvas, frame, width)

    # Bring A from its pin to the pass gate on Metal2
    pad = inverter_a.pads[n["a"]]
    y_a = (pad[1] + pad[3]) // 2
    x_join, low, high, _ = passing.joins[n["a"]]
    expect(low + TRACK // 2 <= y_a <= high - TRACK // 2, "the A pad lies outside the pass gate's join")
    x_via = pad[0] + VIA_PAD_LONG // 2
    canvas.via(x_via, y_a, vertical=False)
    canvas.track(y_a, x_join, x_via)
    canvas.pin(n["a"], "Metal1", x_a - CONT // 2, pad[1], x_a + CONT // 2, pad[3])

    # Bring ab from the first drain over the first pad to the second pad
    pad = inverter_ab.pads[n["ab"]]
    y_ab = (pad[1] + pad[3]) // 2
    x_ab = inverter_a.side(n["ab"]) + VIA_PAD_WIDE // 2 - CONT // 2
    x_via = pad[0] + VIA_PAD_LONG // 2
    canvas.via(x_ab, y_ab)
    canvas.via(x_via, y_ab, vertical=False)
    canvas.track(y_ab, x_ab, x_via)

    # Bring ad from the pass gate to the gate_n inverter
    pad = inverter_n.pads[n["ad"]]
    y_ad = (pad[1] + pad[3]) // 2
    x_join, low, high, _ = passing.joins[n["ad"]]
    expect(low + TRACK // 2 <= y_ad <= high - TRACK // 2, "the gate_n pad lies outside the pass gate's join")
    x_via = pad[2] - VIA_PAD_LONG // 2
    canvas.via(x_via, y_ad, vertical=False)
    canvas.track(y_ad, x_via, x_join)

    # Join drains to the outputs over the diffusion
    y_drain_a = row.column_to_track(row.inner(0), 0)
    y_drain_b = row.column_to_track(row.inner(1), 1)
    for index in range(2, len(units)):
        row.column_to_track(row.inner(index), index % 2)
    canvas.track(y_drain_a, x_out_n, row.inner(len(units) - 2))
    canvas.via(x_out_n, y_drain_a)
    canvas.track(y_drain_b, row.inner(1), x_out)
    canvas.via(x_out, y_drain_b)

    # Bring gate from its inverter's drain to the first pair half, on the bridge row
    y_gate = row.track_y(0)
    for index in range(0, len(units), 2):
        row.bridge_via(index)
    canvas.via(x_gate_via, y_gate)
    canvas.track(y_gate, x_gate_via, row.inner(len(units) - 2))

    # Carry gate_n over the pass gate's joins, then down to the level above the source
    y_source = row.track_y(1)
    y_gate_n = row.track_y(2)
    y_over = max(join[2] for column in columns for join in column.joins.values() if join[3] == "Metal2") \
        + RULES["M2.b"] + TRACK // 2
    x_drain_n = inverter_n.side(n["gate_n"])
    expect(inverter_n.columns[("pmos", n["gate_n"])][3] >= y_over + VIA_PAD_LONG // 2,
           "the gate_n drain ends below the level over the pass gate")
    canvas.via(x_drain_n, y_over)
    canvas.track(y_over, x_drain_n, x_out_n)
    reach = VIA_PAD_LONG // 2
    canvas.box("Metal2", x_out_n - reach, y_gate_n - TRACK // 2, x_out_n + reach, y_over + TRACK // 2)
    for index in range(1, len(units), 2):
        row.bridge_up(index, y_gate_n)
    canvas.track(y_gate_n, x_out_n, row.inner(len(units) - 1))

    # Join the pair's sources above the gates, and the tail's drains over its diffusion
    for column in row.outers():
        row.column_up(column, y_source)
    canvas.track(y_source, row.outers()[0], row.outers()[-1])
    for column in tail.outers():
        tail.column_to_track(column, 0)
    canvas.track(tail.y(tail.TRACKS[0]), tail.outers()[0], tail.outers()[-1])

    # Tie the tail source to VSS under its gate bridges
    for index in range(len(tail.units)):
        tail.column_to_rail(tail.inner(index), 0)

    # Bring VBN down to the tail gates
    tail.strap()
    x_bias = ceil_to((tail.left + tail.right) // 2, SITE)
    y_bias = tail.y(tail.gate_row)
    canvas.via(x_bias, y_bias, vertical=False)
    canvas.box("Metal2", x_bias - TRACK // 2, y_bias - VIA_PAD_LONG // 2, x_bias + TRACK // 2, poly_top)
    canvas.pin(n["vbn"], "Metal2", x_bias - TRACK // 2, y_bias + VIA_PAD_LONG // 2, x_bias + TRACK // 2, poly_top)

    # Join the loads to VDD and to the outputs
    for resistor, inner in ((left, left.heads[1]), (right, right.heads[0])):
        canvas.box("Metal1", inner - HEAD_REACH, resistor.y + 20, inner + HEAD_REACH, vdd_low)
    canvas.pin(n["out_n"], "Metal1", x_out_n - CONT // 2, y_drain_a - VIA_PAD_LONG // 2, x_out_n + CONT // 2, y_r + 20)
    canvas.box("Metal1", x_out_n - CONT // 2, y_r + 20, left.heads[0], y_r + loads[n["out_n"]].w - 20)
    canvas.pin(n["out"], "Metal1", x_out - CONT // 2, y_drain_b - VIA_PAD_LONG // 2, x_out + CONT // 2, y_r + 20)

    rows = {"XM1/XM2": row, "XM4": tail, "XN4/XP4": inverter_n, "XN3/XP3": passing,
            "XN1/XP1": inverter_a, "XN2/XP2": inverter_ab}
    return canvas, width, rows
