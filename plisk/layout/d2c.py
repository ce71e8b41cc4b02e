"""plk_d2c_1 layout"""

from .draw import (Canvas, CmosColumn, FingerRow, SITE, TRACK, TRACK_PITCH, VIA, VIA_PAD_LONG, VIA_PAD_WIDE,
                   bridges_clash, draw_frame, expect, grid_pin, nmos_band, pmos_band, right_of, side_margin)
from .rules import RULES, CONT, CONT_PITCH, fingers, ceil_to

CELL = "plk_d2c_1"
FRAME = "full"
DIRECTIONS = {"A": "INPUT", "A_N": "INPUT", "X": "OUTPUT", "VBN": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}

# Turn and top of the A, A_N and VBN pins
PIN_TURN = 2800
PIN_TOP = 3350


def nets_of(devices):
    """Devices and net names, checked against the topology that the layout draws."""
    pair = devices["XM1"], devices["XM2"]
    tail = devices["XM4"]
    loads = devices["XM5"], devices["XM6"]
    stages = (devices["XN1"], devices["XP1"]), (devices["XN2"], devices["XP2"])
    m, o = pair[0].nets["d"], pair[1].nets["d"]
    nets = {"a": pair[0].nets["g"], "a_n": pair[1].nets["g"], "m": m, "o": o, "src": pair[0].nets["s"],
            "vbn": tail.nets["g"], "vss": tail.nets["s"], "vdd": loads[0].nets["s"], "ob": stages[0][0].nets["d"],
            "x": stages[1][0].nets["d"]}
    n = nets
    expect(pair[1].nets["s"] == n["src"] and (pair[0].w, pair[0].l, pair[0].ng) == (pair[1].w, pair[1].l, pair[1].ng),
           "XM1 and XM2 must be equal and share their source")
    expect(tail.nets["d"] == n["src"], "XM4 must feed the pair's source")
    expect(loads[0].nets["d"] == loads[0].nets["g"] == loads[1].nets["g"] == m and loads[1].nets["d"] == o
           and loads[1].nets["s"] == n["vdd"], "XM5 and XM6 must be the mirror from m to o")
    expect((loads[0].w, loads[0].l, loads[0].ng) == (loads[1].w, loads[1].l, loads[1].ng),
           "XM5 and XM6 must be equal, because they are drawn as one merged device")
    for (nmos, pmos), gate, drain in zip(stages, (o, n["ob"]), (n["ob"], n["x"])):
        expect(nmos.nets == {"d": drain, "g": gate, "s": n["vss"], "b": n["vss"]}
               and pmos.nets == {"d": drain, "g": gate, "s": n["vdd"], "b": n["vdd"]},
               f"{nmos.name} and {pmos.name} must be the inverter from {gate} to {drain}")
    return pair, tail, loads, stages, nets


def draw(devices, frame):
    canvas = Canvas(CELL)
    low, high = nmos_band(frame)
    p_low, p_high = pmos_band(frame)
    pair, tail, loads, stages, n = nets_of(devices)
    floor = frame.rail // 2 + RULES["M1.b"] - low
    vdd_low = frame.height - frame.rail // 2
    p_floor = p_high - (vdd_low - RULES["M1.b"])
    half = CONT // 2
    reach = VIA // 2 + RULES["M2.c1"]

    # Check fingers against the bands, the pair wide enough for two drain tracks
    pair_count, pair_finger = fingers(pair[0], high - low, FingerRow.two_tracks())
    tail_count, tail_finger = fingers(tail, high - low)
    load_count, load_finger = fingers(loads[0], p_high - p_low, FingerRow.two_tracks(), band="PMOS")

    # Place the tail at the left side, tight, VSS inside each unit and the pair's source between units
    tail_units = [(n["vbn"], n["vss"])] * (tail_count // 2)
    tail_row = FingerRow(canvas, side_margin(frame), low, tail.l, tail_finger, tail_units, n["src"], floor, tight=True)
    x_tail = tail_row.outers()[-1]

    # Set the columns where o and m come down from the mirror, clear of the tail's source track
    x_o = x_tail + reach + RULES["M2.b"] + TRACK // 2
    x_m = x_o + TRACK_PITCH
    y_o, y_m = (low + track for track in FingerRow.TRACKS)

    # Place the pair past the tail, its tracks clear of m coming down
    units = [(pair[index % 2].nets["g"], pair[index % 2].nets["d"]) for index in range(pair_count)]
    probe = FingerRow(Canvas("probe"), 0, low, pair[0].l, pair_finger, units, n["src"], floor)
    y_a, y_src, y_a_n = (probe.track_y(number) for number in range(3))
    rise_m = (x_m - TRACK // 2, y_m - TRACK // 2, x_m + TRACK // 2, p_high)
    tracks = [(probe.inner(0) - reach, y_a - TRACK // 2, probe.right, y_a + TRACK // 2),
              (probe.outers()[1] - reach, y_src - TRACK // 2, probe.right, y_src + TRACK // 2),
              (probe.inner(1) - reach, y_a_n - TRACK // 2, probe.right, y_a_n + TRACK // 2)]
    activ = (tail_row.left, low, tail_row.right, low + tail_finger)
    x = max([right_of(rise_m, track, RULES["M2.b"]) for track in tracks]
            + [right_of(activ, (probe.left, low, probe.right, low + pair_finger), RULES["Act.b"])])
    row = FingerRow(canvas, x, low, pair[0].l, pair_finger, units, n["src"], floor)
    a_units = [index for index, unit in enumerate(units) if unit[0] == n["a"]]
    a_n_units = [index for index, unit in enumerate(units) if unit[0] == n["a_n"]]

    # Join the pair's first source column to the second on a jumper over the first bridge
    x_first, x_second = row.outers()[:2]
    jumper_low = row.y(row.gate_row) + half + RULES["M1.c1"] + RULES["M1.b"]
    jumper_high = jumper_low + CONT
    canvas.box("Metal1", x_first - half, row.y(row.contact_low), x_first + half, jumper_high)
    canvas.box("Metal1", x_first - half, jumper_low, x_second + half, jumper_high)

    # Place the mirror tight over the tail, its gate strap M1.b short of the jumper
    load_units = [(n["m"], n["m"]), (n["m"], n["o"])] * (load_count // 2)
    probe = FingerRow(Canvas("probe"), 0, p_high, loads[0].l, load_finger, load_units, n["vdd"], p_floor,
                      mirror=True, tight=True)
    span = probe.gate_contacts * CONT_PITCH - RULES["Cnt.b"]
    strap_end = probe.inner(len(load_units) - 1) + span // 2 + RULES["M1.c1"]
    x = x_first - half - RULES["M1.b"] - strap_end
    mirror = FingerRow(canvas, x, p_high, loads[0].l, load_finger, load_units, n["vdd"], p_floor, mirror=True,
                       tight=True)
    gap = mirror.bridge_box()[1] - tail_row.bridge_box()[3]
    if gap < RULES["Gat.b"]:
        largest = (load_finger - RULES["Gat.b"] + gap) // 5 * 5
        raise ValueError(f"{loads[0].name}, {loads[1].name}: fingers of {load_finger / 1000:.3f} um reach the tail's "
                         f"gate bridges below; the largest mirror finger over them is {largest / 1000:.3f} um")
    expect(not bridges_clash(mirror, row), "the mirror's gate bridges reach the pair's bridges")
    expect(mirror.left >= tail_row.left, "the mirror reaches past the tail")

    # Tie the tail's units to VSS and join the pair's source over the tail and across to the pair
    for index in range(len(tail_row.units)):
        tail_row.column_to_rail(tail_row.inner(index), 0)
    for column in tail_row.outers():
        tail_row.column_to_track(column, 0)
    canvas.track(y_o, tail_row.outers()[0], x_tail)
    canvas.box("Metal1", x_tail - half, y_o - half, x_first + half, y_o + half)

    # Bring VBN up from the tail strap on a Metal2 pin left of the mirror
    tail_row.strap()
    y_bias = tail_row.y(tail_row.gate_row)
    x_bias = (mirror.left - VIA_PAD_LONG) // SITE * SITE
    canvas.via(x_bias, y_bias, vertical=False)
    canvas.pin(n["vbn"], "Metal2", x_bias - TRACK // 2, y_bias - reach, x_bias + TRACK // 2, PIN_TOP)

    # Join the pair's other sources above its bridges
    for column in row.outers()[1:]:
        row.column_up(column, y_src)
    canvas.track(y_src, x_second, row.outers()[-1])

    # Join A on the bridge level and A_N on the track above the sources
    for index in a_units:
        row.bridge_via(index)
    canvas.track(y_a, row.inner(a_units[0]), row.inner(a_units[-1]))
    for index in a_n_units:
        row.bridge_up(index, y_a_n)
    canvas.track(y_a_n, row.inner(a_n_units[0]), row.inner(a_n_units[-1]))

    # Bring A and A_N up to pins from the units nearest the site grid, A clear of the jumper
    def nearest(indices):
        return min(indices, key=lambda index: abs(row.inner(index) - round(row.inner(index) / SITE) * SITE))

    grid_pin(canvas, n["a"], row.inner(nearest(a_units[1:])), y_a, PIN_TURN, PIN_TOP)
    grid_pin(canvas, n["a_n"], row.inner(nearest(a_n_units)), y_a_n, PIN_TURN, PIN_TOP)

    # Tie the mirror's sources to VDD and join XM5 as a diode
    for column in mirror.outers():
        mirror.column_to_rail(column, vdd_low)
    mirror.strap()
    m_units = [index for index, unit in enumerate(mirror.units) if unit[1] == n["m"]]
    o_units = [index for index, unit in enumerate(mirror.units) if unit[1] == n["o"]]
    for index in m_units:
        y_load_m = mirror.column_to_track(mirror.inner(index), 0)

    # Drop the diode's via below the strap, because the drain column above leaves no room for its pad
    x_diode = mirror.inner(m_units[0])
    y_diode = y_bias + half + RULES["M1.b"] + VIA_PAD_WIDE // 2
    expect(y_diode + VIA_PAD_WIDE // 2 > mirror.y(mirror.gate_row) - half, "the diode's via misses the mirror's strap")
    canvas.via(x_diode, y_diode, vertical=False)
    canvas.wire((x_diode, y_diode), (x_diode, y_load_m))

    # Carry m from the XM5 drains down to the XM1 drains
    for index in a_units:
        row.column_to_track(row.inner(index), 1)
    canvas.wire((mirror.inner(m_units[0]), y_load_m), (x_m, y_load_m), (x_m, y_m), (row.inner(a_units[-1]), y_m))

    # Place the first inverter beside the pair
    probe = CmosColumn(Canvas("probe"), frame, *stages[0])
    inverter = CmosColumn(canvas, frame, *stages[0], x=canvas.clear_x(probe.outline))

    # Carry o from the XM6 drains down to the XM2 drains and on to the inverter's gate pad
    for index in o_units:
        y_load_o = mirror.column_to_track(mirror.inner(index), 1)
    for index in a_n_units:
        row.column_to_track(row.inner(index), 0)
    expect(mirror.inner(o_units[-1]) <= x_o, "the XM6 drains reach past the column where o comes down")
    pad = inverter.pads[n["o"]]
    x_pad, y_pad = (pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2
    canvas.wire((mirror.inner(o_units[0]), y_load_o), (x_o, y_load_o), (x_o, y_o), (x_pad, y_o), (x_pad, y_pad))
    canvas.via(x_pad, y_pad, vertical=False)

    # Place the output inverter with its drain join on the site grid, where it is the X pin
    probe = CmosColumn(Canvas("probe"), frame, *stages[1])
    drain = probe.joins[n["x"]][0]
    driver = CmosColumn(canvas, frame, *stages[1], x=ceil_to(canvas.clear_x(probe.outline) + drain, SITE) - drain)
    pad = driver.pads[n["ob"]]
    x_ob = inverter.joins[n["ob"]][0]
    canvas.box("Metal1", x_ob - half, pad[1], pad[0], pad[3])
    x_out, bottom, top, _ = driver.joins[n["x"]]
    canvas.pin(n["x"], "Metal1", x_out - half, bottom, x_out + half, top)

    width = ceil_to(driver.right + side_margin(frame), SITE)
    draw_frame(canvas, frame, width)

    rows = {"XM1/XM2": row, "XM4": tail_row, "XM5/XM6": mirror, "XN1/XP1": inverter, "XN2/XP2": driver}
    return canvas, width, rows
