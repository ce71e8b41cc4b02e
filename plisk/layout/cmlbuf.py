"""plk_cmlbuf_1 layout"""

from .draw import (Canvas, FingerRow, Resistor, SITE, TRACK, TRACK_PITCH, VIA, VIA_PAD_LONG, VIA_PAD_WIDE, draw_frame,
                   expect, implant_margin, nmos_band, resistor_top, strip_bottom)
from .rules import RULES, CONT, CONT_PITCH, fingers, ceil_to

CELL = "plk_cmlbuf_1"
FRAME = "compact"
DIRECTIONS = {"A": "INPUT", "A_N": "INPUT", "X": "OUTPUT", "X_N": "OUTPUT", "VBN": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}

# Lower tail units under the series device; the others carry a mirrored tail unit on their bridges
UNDER_SERIES = 3

# Activ of the lower tail row to the right side of the cell
EDGE_GAP = 150

# Head metal half width, and the least distance of a VDD head or a pin riser from a Metal1 stub beside it
HEAD_HALF = (Resistor.HEAD_METAL[1] - Resistor.HEAD_METAL[0]) // 2
HEAD_CLEAR = HEAD_HALF + RULES["M1.b"] + VIA_PAD_WIDE // 2
RISER_CLEAR = HEAD_HALF + RULES["M1.b"] + CONT // 2

# Top of the A and A_N pins, and the level where their risers turn onto the site grid
PIN_TOP = 3350
PIN_TURN = 2600


def nets_of(devices):
    pair = devices["XM1"], devices["XM2"]
    series, tail = devices["XM3"], devices["XM4"]
    loads = devices["XR1"], devices["XR2"]
    expect(pair[0].nets["s"] == pair[1].nets["s"] and (pair[0].w, pair[0].l, pair[0].ng) ==
           (pair[1].w, pair[1].l, pair[1].ng), "XM1 and XM2 must be equal and share their source")
    expect(series.nets["d"] == pair[0].nets["s"] and series.nets["s"] == tail.nets["d"],
           "XM3 must join the pair's source to the tail's drain")
    by_output = {load.nets["m"] if load.nets["p"] == "VDD" else load.nets["p"]: load for load in loads}
    return pair, series, tail, by_output


def pin_riser(canvas, net, x, bottom):
    """Metal1 from a stub at x up to a pin on the nearest site-grid column."""
    grid = round(x / SITE) * SITE
    half = CONT // 2
    canvas.box("Metal1", x - half, bottom, x + half, PIN_TURN + CONT)
    canvas.box("Metal1", min(x, grid) - half, PIN_TURN, max(x, grid) + half, PIN_TURN + CONT)
    canvas.pin(net, "Metal1", grid - half, PIN_TURN, grid + half, PIN_TOP)
    return grid


def draw(devices, frame):
    canvas = Canvas(CELL)
    base, activ_top = nmos_band(frame)
    pair, series, tail, loads = nets_of(devices)
    out, out_n = pair[1].nets["d"], pair[0].nets["d"]
    source, bias = pair[0].nets["s"], tail.nets["g"]
    floor = frame.rail // 2 + RULES["M1.b"] - base
    vdd_low = frame.height - frame.rail // 2
    strip = strip_bottom(frame)

    # Check fingers against the lower band, the pair wide enough for two drain tracks
    pair_count, pair_finger = fingers(pair[0], activ_top - base, FingerRow.two_tracks())
    series_count, series_finger = fingers(series, activ_top - base)
    tail_count, tail_finger = fingers(tail, activ_top - base)
    tail_units = tail_count // 2
    expect(tail_units > UNDER_SERIES, f"XM4: {tail_units} units leave none beside the series device")

    # Place X_N on the first site and the merged pair after it, A and A_N units alternating
    x_out_n = SITE
    x = x_out_n + VIA_PAD_WIDE // 2 + RULES["M1.b"] - RULES["Cnt.c"]
    units = [(pair[index % 2].nets["g"], pair[index % 2].nets["d"]) for index in range(pair_count)]
    row = FingerRow(canvas, x, base, pair[0].l, pair_finger, units, source, floor)
    x_out = ceil_to(row.right - RULES["Cnt.c"] + RULES["M1.b"] + VIA_PAD_WIDE // 2, SITE)

    # Place the tail in two rows on shared bridges: a lower row beside the pair, a mirrored row on its first units
    x = x_out + VIA_PAD_WIDE // 2 + RULES["M1.b"] - RULES["Cnt.c"]
    lower_units = tail_units - (tail_units - UNDER_SERIES) // 2
    upper_units = tail_units - lower_units
    lower = FingerRow(canvas, x, base, tail.l, tail_finger, [(bias, tail.nets["d"])] * lower_units,
                      tail.nets["s"], floor)
    y_bias = lower.y(lower.gate_row)
    upper_base = y_bias + lower.gate_row
    upper = FingerRow(canvas, x, upper_base, tail.l, tail_finger, [(bias, tail.nets["d"])] * upper_units,
                      tail.nets["s"], upper_base - vdd_low + RULES["M1.b"], mirror=True, bridges=False)
    expect(upper_base + RULES["NW.d"] <= strip, "the mirrored tail row reaches into the NWell strip")

    # Place the series device over the last lower units, as high as NW.d under the strip allows
    series_base = strip - RULES["NW.d"] - series_finger
    series_row = FingerRow(canvas, upper.right + RULES["Act.b"], series_base, series.l, series_finger,
                           [(series.nets["g"], series.nets["s"])] * (series_count // 2), source, 0)
    expect(series_row.y(-RULES["Gat.c"]) - (y_bias + CONT // 2 + RULES["Cnt.d"]) >= RULES["Gat.b"],
           "the series gates reach the tail bridges below")

    # Size the cell from the lower row and the right edge band
    width = ceil_to(lower.right + EDGE_GAP, SITE)
    right_band = width - RULES["NW.a"]
    expect(series_row.right + RULES["NW.d"] <= right_band, "the series device reaches the right NWell band")
    left_band = upper.left - RULES["NW.d"]
    draw_frame(canvas, frame, width, wells=(left_band, right_band, strip))

    # Join the pair's drains to the outputs over the diffusion
    y_out_n = row.column_to_track(row.inner(0), 0)
    y_out = row.column_to_track(row.inner(1), 1)
    for index in range(2, pair_count):
        row.column_to_track(row.inner(index), index % 2)
    canvas.track(y_out_n, x_out_n, row.inner(pair_count - 2))
    canvas.via(x_out_n, y_out_n)
    canvas.track(y_out, row.inner(1), x_out)
    canvas.via(x_out, y_out)

    # Join A on the bridge level, the source and A_N on the two tracks above it
    y_a = row.track_y(0)
    bridge_half = CONT // 2 + RULES["M1.c1"]
    y_source = max(y_a + VIA_PAD_WIDE // 2, y_bias + bridge_half) + RULES["M1.b"] + VIA_PAD_LONG // 2
    y_a_n = y_source + TRACK_PITCH
    for index in range(0, pair_count, 2):
        row.bridge_via(index)
    canvas.track(y_a, row.inner(0), row.inner(pair_count - 2))
    for index in range(1, pair_count, 2):
        row.bridge_up(index, y_a_n)
    canvas.track(y_a_n, row.inner(1), row.inner(pair_count - 1))

    # Join the pair's sources to the series drains on one track
    for column in row.outers():
        row.column_up(column, y_source)
    for column in series_row.outers():
        series_row.column_up(column, y_source)
    canvas.track(y_source, row.outers()[0], series_row.outers()[-1])

    # Hold the series gates at VDD, each bridge widened into the rail so that no notch is left under it
    span = series_row.gate_contacts * CONT_PITCH - RULES["Cnt.b"]
    for index in range(len(series_row.units)):
        x_gate = series_row.inner(index)
        canvas.box("Metal1", x_gate - span // 2, series_row.y(series_row.gate_row), x_gate + span // 2, vdd_low)

    # Join the tail drains: the lower row over its diffusion, the mirrored row and the series above
    y_tail_low = lower.column_to_track(lower.inner(0), 1)
    for index in range(1, lower_units):
        lower.column_to_track(lower.inner(index), 1)
    y_tail_high = series_row.y(series_row.column_start) + VIA_PAD_LONG // 2
    for index in range(upper_units):
        upper.column_up(upper.inner(index), y_tail_high)
    for index in range(len(series_row.units)):
        canvas.via(series_row.inner(index), y_tail_high)
    x_join = lower.inner(lower_units - 1) + VIA // 2 + RULES["M2.c1"] + RULES["M2.b"] + TRACK // 2
    canvas.track(y_tail_low, lower.inner(0), x_join)
    canvas.track(y_tail_high, upper.inner(0), x_join)
    canvas.box("Metal2", x_join - TRACK // 2, y_tail_low, x_join + TRACK // 2, y_tail_high)

    # Tie the tail sources to VSS, through the shared bridge level where a mirrored unit stands
    for column in lower.outers():
        lower.column_to_rail(column, 0)
    for column in upper.outers():
        upper.column_to_rail(column, 0)

    # Join VBN on the shared bridges and bring it out on a Metal2 pin between the tail tracks
    for index in range(lower_units):
        lower.bridge_via(index)
    canvas.track(y_bias, lower.inner(0), lower.inner(lower_units - 1))
    x_bias = (x_join - TRACK // 2 - RULES["M2.b"] - TRACK // 2) // SITE * SITE
    expect(x_bias - TRACK // 2 >= series_row.outers()[-1] + VIA_PAD_LONG // 2 + RULES["M2.b"],
           "the VBN pin has no free column between the source track and the tail join")
    pin_low = y_tail_low + TRACK // 2 + RULES["M2.b"]
    pin_high = y_tail_high - TRACK // 2 - RULES["M2.b"]
    canvas.pin(bias, "Metal2", x_bias - TRACK // 2, pin_low, x_bias + TRACK // 2, pin_high)

    # Place the loads above the pair in the left NWell band, VDD heads inwards, clear of the A_N stubs
    y_r = resistor_top(frame) - max(load.w for load in loads.values())
    stubs = [row.inner(index) for index in range(1, pair_count, 2)]
    gates_a = [row.inner(index) for index in range(0, pair_count, 2)]
    reach = Resistor.HEAD + Resistor.IMPLANT
    centre = (Resistor.HEAD_METAL[0] + Resistor.HEAD_METAL[1]) // 2

    def clear(low, high, margin=HEAD_HALF):
        """No A_N stub pad within M1.b of Metal1 spanning low to high, widened by margin."""
        reach = margin + RULES["M1.b"] + VIA_PAD_WIDE // 2
        return all(stub + reach <= low or stub - reach >= high for stub in stubs)

    load_n, load = loads[out_n], loads[out]
    least = implant_margin(frame) + reach + load_n.l + centre
    most = left_band - reach - load.l - centre
    choice = None
    for pin_a in gates_a:
        pin_a_n = pin_a + 2 * row.pitch
        if pin_a_n not in stubs:
            continue
        grid_a, grid_a_n = (round(x / SITE) * SITE for x in (pin_a, pin_a_n))
        heads_n = [head for head in range(least, min(pin_a, grid_a) - RISER_CLEAR + 1, 5)
                   if clear(head, head) and clear(x_out_n, head - 2 * centre - load_n.l)]
        heads = [head for head in range(max(pin_a_n, grid_a_n) + RISER_CLEAR, most + 1, 5)
                 if clear(head, head) and clear(head + 2 * centre + load.l, x_out)]
        if heads_n and heads:
            choice = (heads_n[0], pin_a, pin_a_n, heads[-1])
            break
    expect(choice is not None, "no place above the pair for both loads and the A and A_N pins")
    head_n, pin_a, pin_a_n, head = choice
    left = Resistor(canvas, head_n - centre - load_n.l, y_r, load_n.w, load_n.l)
    right = Resistor(canvas, head + centre, y_r, load.w, load.l)

    # Join the VDD heads to the rail and the output heads to the X_N and X pins
    for x_head in (head_n, head):
        canvas.box("Metal1", x_head - HEAD_HALF, y_r + 20, x_head + HEAD_HALF, vdd_low)
    y_head_top = y_r + load_n.w - 20
    canvas.box("Metal1", x_out_n - CONT // 2, y_r + 20, left.heads[0] + HEAD_HALF, y_head_top)
    canvas.box("Metal1", right.heads[1] - HEAD_HALF, y_r + 20, x_out + CONT // 2, y_head_top)
    canvas.pin(out_n, "Metal1", x_out_n - CONT // 2, y_out_n - VIA_PAD_LONG // 2, x_out_n + CONT // 2, y_head_top)
    canvas.pin(out, "Metal1", x_out - CONT // 2, y_out - VIA_PAD_LONG // 2, x_out + CONT // 2, y_head_top)

    # Bring A and A_N up between the loads
    index_a = row.columns.index(pin_a) // 2
    pin_riser(canvas, row.units[index_a][0], pin_a, y_a)
    pin_riser(canvas, row.units[index_a + 1][0], pin_a_n, y_a_n)

    rows = {"XM1/XM2": row, "XM3": series_row, "XM4": (lower, upper)}
    return canvas, width, rows
