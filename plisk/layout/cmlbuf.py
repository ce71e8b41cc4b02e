"""plk_cmlbuf_1 layout"""

from .draw import Canvas, FingerRow, Resistor, SITE, VIA_PAD_LONG, draw_frame, nmos_band, resistor_top
from .rules import RULES, CONT, fingers, finger_pitch, ceil_to

CELL = "plk_cmlbuf_1"
FRAME = "full"
DIRECTIONS = {"A": "INPUT", "A_N": "INPUT", "X": "OUTPUT", "X_N": "OUTPUT", "VBN": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}
DEVICE_GAP = 300

# Shift the outer rppd heads 10 nm inwards off the pin tracks, so that the EXTBlock of two abutted cells keeps EXT.b
EDGE_SHIFT = 10


def band(frame):
    """Lowest NMOS Activ, highest NMOS Activ and the top of the rppd poly row, in nm."""
    return (*nmos_band(frame), resistor_top(frame))


def draw(devices, frame):
    canvas = Canvas(CELL)
    base, activ_top, poly_top = band(frame)
    pair = devices["XM1"], devices["XM2"]
    series, tail = devices["XM3"], devices["XM4"]
    loads = devices["XR1"], devices["XR2"]
    if pair[0].nets["s"] != pair[1].nets["s"] or pair[0].w != pair[1].w or pair[0].l != pair[1].l \
            or pair[0].ng != pair[1].ng:
        raise ValueError("XM1 and XM2 must be equal and share their source")
    width_r = max(load.w for load in loads)
    y_r = poly_top - width_r
    by_net = {load.nets["m"] if load.nets["p"] == "VDD" else load.nets["p"]: load for load in loads}
    out, out_n = pair[1].nets["d"], pair[0].nets["d"]

    # Check fingers against the NMOS band, the pair wide enough for two drain tracks
    most = activ_top - base
    pair_fingers, pair_finger = fingers(pair[0], most, FingerRow.two_tracks())
    series_fingers, series_finger = fingers(series, most)
    tail_fingers, tail_finger = fingers(tail, most)

    # Place pins and the X_N load on the left
    x_out_n, x_in, x_in_n = SITE, 2 * SITE, 3 * SITE
    left = Resistor(canvas, x_out_n + EDGE_SHIFT + 280, y_r, by_net[out_n].w, by_net[out_n].l)

    # Place the pair so that the load's VDD head sits over an A unit, where no stub rises under it
    pitch = finger_pitch(pair[0].l)
    x_least = x_in_n + VIA_PAD_LONG // 2 + RULES["M1.b"] + 60
    first_inner = CONT // 2 + RULES["Cnt.c"] + pitch
    x = x_least
    if left.heads[1] + 150 + RULES["M1.b"] > x_least:
        x = left.heads[1] - first_inner
        while x - 4 * pitch >= x_least:
            x -= 4 * pitch
        if x < x_least:
            raise ValueError("the X_N load's VDD head cannot be placed over the pair")
    half_units = pair_fingers // 2
    units = []
    for index in range(2 * half_units):
        device = pair[index % 2]
        units.append((device.nets["g"], device.nets["d"]))
    source = pair[0].nets["s"]
    floor = frame.rail // 2 + RULES["M1.b"] - base
    row = FingerRow(canvas, x, base, pair[0].l, pair_finger, units, source, floor)
    x = row.right + DEVICE_GAP
    series_row = FingerRow(canvas, x, base, series.l, series_finger,
                           [(series.nets["g"], series.nets["s"])] * (series_fingers // 2), series.nets["d"], floor)
    x = series_row.right + DEVICE_GAP
    tail_row = FingerRow(canvas, x, base, tail.l, tail_finger,
                         [(tail.nets["g"], tail.nets["d"])] * (tail_fingers // 2), tail.nets["s"], floor)
    if series.nets["d"] != source or series.nets["s"] != tail.nets["d"]:
        raise ValueError("XM3 must join the pair's source to the tail's drain")
    x_out = ceil_to(tail_row.right + RULES["M1.b"] + VIA_PAD_LONG, SITE)

    # Place the X load at the right, its VDD head clear of the pair
    right = Resistor(canvas, x_out - EDGE_SHIFT - 280 - by_net[out].l, y_r, by_net[out].w, by_net[out].l)
    width = ceil_to(max(x_out + SITE, right.extent[1]), SITE)
    if left.extent[1] > right.extent[0] or right.heads[0] - 150 - RULES["M1.b"] < row.right:
        raise ValueError("the X load overlaps the X_N load or the pair")
    draw_frame(canvas, frame, width)

    # Join drains to the outputs over the diffusion
    y_drain_a = row.column_to_track(row.inner(0), 0)
    y_drain_b = row.column_to_track(row.inner(1), 1)
    for index in range(2, len(units)):
        row.column_to_track(row.inner(index), index % 2)
    canvas.track(y_drain_a, x_out_n, row.inner(len(units) - 2))
    canvas.via(x_out_n, y_drain_a)
    canvas.track(y_drain_b, row.inner(1), x_out)
    canvas.via(x_out, y_drain_b)

    # Join gates on Metal2 above the pair
    y_gate_a = row.track_y(0)
    for index in range(0, len(units), 2):
        row.bridge_via(index)
    canvas.track(y_gate_a, x_in, row.inner(len(units) - 2))
    canvas.via(x_in, y_gate_a)
    y_source = row.track_y(1)
    y_gate_b = row.track_y(2)
    for index in range(1, len(units), 2):
        row.bridge_up(index, y_gate_b)
    canvas.track(y_gate_b, x_in_n, row.inner(len(units) - 1))
    canvas.via(x_in_n, y_gate_b)

    # Join the pair's source to the series device's drain
    for column in row.outers() + series_row.outers():
        row.column_up(column, y_source)
    canvas.track(y_source, row.outers()[0], series_row.outers()[-1])

    # Hold the series gate at VDD
    vdd_low = frame.height - frame.rail // 2
    for index in range(len(series_row.units)):
        series_row.bridge_up(index, vdd_low, via=False)

    # Join the series source to the tail drain
    y_tail = series_row.column_to_track(series_row.inner(0), 0)
    for index in range(1, len(series_row.units)):
        series_row.column_to_track(series_row.inner(index), 0)
    for index in range(len(tail_row.units)):
        tail_row.column_to_track(tail_row.inner(index), 0)
    canvas.track(y_tail, series_row.inner(0), tail_row.inner(len(tail_row.units) - 1))

    # Tie the tail source to VSS
    for column in tail_row.outers():
        tail_row.column_to_rail(column, 0)

    # Bring VBN down to the tail gates
    tail_row.strap()
    x_bias = ceil_to((tail_row.left + tail_row.right) // 2, SITE)
    y_bias = tail_row.y(tail_row.gate_row)
    canvas.via(x_bias, y_bias, vertical=False)
    bias_top = poly_top
    canvas.box("Metal2", x_bias - 100, y_bias - 145, x_bias + 100, bias_top)
    canvas.pin(tail.nets["g"], "Metal2", x_bias - 100, y_bias + 145, x_bias + 100, bias_top)

    # Join the loads to VDD and to the outputs
    for resistor in (left, right):
        inner = resistor.heads[1] if resistor is left else resistor.heads[0]
        canvas.box("Metal1", inner - 150, resistor.y + 20, inner + 150, vdd_low)
    canvas.pin(out_n, "Metal1", x_out_n - 80, y_drain_a - 145, x_out_n + 80, y_r + 20)
    canvas.pin(out, "Metal1", x_out - 80, y_drain_b - 145, x_out + 80, y_r + 20)
    canvas.pin(pair[0].nets["g"], "Metal1", x_in - 80, y_gate_a - 400, x_in + 80, y_gate_a + 400)
    canvas.pin(pair[1].nets["g"], "Metal1", x_in_n - 80, y_gate_b - 400, x_in_n + 80, y_gate_b + 200)

    rows = {"XM1/XM2": row, "XM3": series_row, "XM4": tail_row}
    return canvas, width, rows
