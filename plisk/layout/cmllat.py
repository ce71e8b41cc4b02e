"""plk_cmllat_1 layout"""

from .draw import (Canvas, FingerRow, Resistor, SITE, TRACK, TRACK_PITCH, VIA_PAD_LONG, VIA_PAD_WIDE, draw_frame,
                   expect, grid_pin, levels, nmos_band, resistor_top, riser, strip_bottom)
from .rules import RULES, CONT, fingers, ceil_to

CELL = "plk_cmllat_1"
FRAME = "compact"
DIRECTIONS = {"D": "INPUT", "D_N": "INPUT", "CK": "INPUT", "CK_N": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT",
              "VBN": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}

# Activ of the first and last rows to the sides of the cell
EDGE_GAP = 150

# Signal pins are wide enough for a Via1 and its Metal1 enclosure
PIN_WIDTH = VIA_PAD_WIDE

# Metal1 of a riser with a via pad, and the least centre distance of two of them or of a riser and a column
PAD_HALF = VIA_PAD_WIDE // 2
RISER_PITCH = 2 * PAD_HALF + RULES["M1.b"]
RISER_TO_COLUMN = PAD_HALF + RULES["M1.b"] + PAD_HALF

# Least centre distance of a Metal2 track end (via reach) and a vertical or track end of another net
REACH = RULES["V1.a"] // 2 + RULES["M2.c1"]
END_TO_JOG = REACH + RULES["M2.b"] + TRACK // 2
END_TO_END = 2 * REACH + RULES["M2.b"]

# Half width of a load head's Metal1, and the least distance of a head centre from a stub of another net
HEAD_HALF = (Resistor.HEAD_METAL[1] - Resistor.HEAD_METAL[0]) // 2
HEAD_TO_STUB = HEAD_HALF + RULES["M1.b"] + PAD_HALF

# Body gap of two resistors in one row, their poly heads Gat.b apart
RESISTOR_GAP = 2 * Resistor.HEAD + RULES["Gat.b"]


def nets_of(devices):
    """Devices and net names, checked against the topology that the layout draws."""
    m = {number: devices[f"XM{number}"] for number in range(1, 12)}
    r = {number: devices[f"XR{number}"] for number in range(1, 6)}
    n = {"q_n": m[1].nets["d"], "q": m[2].nets["d"], "d": m[1].nets["g"], "d_n": m[2].nets["g"],
         "sd": m[1].nets["s"], "sq": m[3].nets["s"], "cks": m[5].nets["g"], "cks_n": m[6].nets["g"],
         "tail": m[5].nets["s"], "vbn": m[7].nets["g"], "vss": m[7].nets["s"], "ck": m[8].nets["g"],
         "ck_n": m[9].nets["g"], "cs": m[8].nets["s"], "vdd": m[10].nets["g"], "ct": m[10].nets["s"],
         "cm": r[5].nets["m"] if r[5].nets["p"] == m[10].nets["g"] else r[5].nets["p"]}

    def same(first, second):
        return (first.w, first.l, first.ng) == (second.w, second.l, second.ng)

    expect(m[2].nets["s"] == n["sd"] and same(m[1], m[2]), "XM1 and XM2 must be equal and share their source")
    expect(m[3].nets == {"d": n["q_n"], "g": n["q"], "s": n["sq"], "b": n["vss"]}
           and m[4].nets == {"d": n["q"], "g": n["q_n"], "s": n["sq"], "b": n["vss"]} and same(m[3], m[4]),
           "XM3 and XM4 must be the equal, cross-coupled quad on Q and Q_N")
    expect(m[5].nets["d"] == n["sd"] and m[6].nets["d"] == n["sq"] and m[6].nets["s"] == n["tail"]
           and (m[5].w // m[5].ng, m[5].l) == (m[6].w // m[6].ng, m[6].l),
           "XM5 and XM6 must steer the tail into sd and sq with fingers of one size")
    expect(m[7].nets["d"] == n["tail"] and m[11].nets == {"d": n["ct"], "g": n["vbn"], "s": n["vss"], "b": n["vss"]}
           and (m[7].w // m[7].ng, m[7].l) == (m[11].w // m[11].ng, m[11].l) and m[11].ng <= m[7].ng,
           "XM7 and XM11 must be tails on VBN with fingers of one size, XM11 no wider than XM7")
    expect(m[9].nets["s"] == n["cs"] and m[8].nets["d"] == n["cks_n"] and m[9].nets["d"] == n["cks"]
           and m[8].l == m[9].l, "XM8 and XM9 must drive cks_n and cks from one source, with one gate length")
    expect(m[10].nets["d"] == n["cs"], "XM10 must join the clock stage's source to the tail's drain")
    loads = {1: (n["vdd"], n["q"]), 2: (n["vdd"], n["q_n"]), 3: (n["cm"], n["cks"]), 4: (n["cm"], n["cks_n"]),
             5: (n["vdd"], n["cm"])}
    for number, ends in loads.items():
        expect({r[number].nets["p"], r[number].nets["m"]} == set(ends), f"XR{number} must join {ends[0]} and {ends[1]}")
    return m, r, n


def stub_to_head(canvas, x, y, head_low):
    """Metal1 from the via on a stub at y up to a load head, as wide as the via pad so that no notch is left."""
    canvas.box("Metal1", x - PAD_HALF, y, x + PAD_HALF, head_low)


def alternate(first, second):
    """Units of two equal halves, interleaved."""
    units = []
    for _ in range(first.ng // 2):
        units += [(first.nets["g"], first.nets["d"]), (second.nets["g"], second.nets["d"])]
    return units


def spread(count, total, fixed, barred):
    """count unit indices out of total, as evenly spaced as the barred ones allow, fixed among them."""
    free = [index for index in range(total) if index not in barred]
    chosen = {fixed}
    for step in range(1, count):
        target = fixed - step * total / count
        target %= total
        pick = min((index for index in free if index not in chosen), key=lambda index: abs(index - target),
                   default=None)
        if pick is None:
            return None
        chosen.add(pick)
    return chosen


def clock_loads(pair_row, units, r, n):
    """Body x of XR4 and XR3 over the clock pair, and the indices of the XM5 units among its units.

    The cks_n head of XR4 stands on the first unit (XM6, its bridge) and the cks head of XR3 on the last (XM5, its
    stub). No cm head comes within HEAD_TO_STUB of an XM5 stub.
    """
    total = len(pair_row.units)
    x4 = pair_row.inner(0) + Resistor.CENTRE
    x3 = pair_row.inner(total - 1) - Resistor.CENTRE - r[3].l
    expect(x4 + r[4].l + RESISTOR_GAP <= x3, "XR3 and XR4 do not fit over the clock pair")
    heads = (x4 + r[4].l + Resistor.CENTRE, x3 - Resistor.CENTRE)
    barred = {index for index in range(total) if any(abs(pair_row.inner(index) - head) < HEAD_TO_STUB
                                                     for head in heads)} | {0}
    chosen = spread(units, total, total - 1, barred)
    expect(chosen is not None, "the cm heads of XR3 and XR4 leave too few units for XM5")
    return x4, x3, chosen


def quad_loads(row, n, r):
    """Body x of XR1 and XR2 over the quad: the Q head on an XM3 bridge, the Q_N head on the next XM4 stub."""
    stubs = [row.inner(index) for index, unit in enumerate(row.units) if unit[0] == n["q_n"]]
    best = None
    for index, unit in enumerate(row.units[:-1]):
        if unit[0] != n["q"]:
            continue
        x1 = row.inner(index) - Resistor.CENTRE - r[1].l
        x2 = row.inner(index + 1) + Resistor.CENTRE
        vdd_heads = (x1 - Resistor.CENTRE, x2 + r[2].l + Resistor.CENTRE)
        inside = x1 - Resistor.REACH >= row.left and x2 + r[2].l + Resistor.REACH <= row.right
        if inside and all(abs(head - stub) >= HEAD_TO_STUB for head in vdd_heads for stub in stubs):
            score = abs(row.inner(index) - (row.left + row.right) / 2)
            if best is None or score < best[0]:
                best = (score, index, x1, x2)
    expect(best is not None, "no place over the quad for XR1 and XR2 that keeps their VDD heads off the Q_N stubs")
    return best[1:]


def draw(devices, frame):
    canvas = Canvas(CELL)
    low, activ_top = nmos_band(frame)
    m, r, n = nets_of(devices)
    floor = frame.rail // 2 + RULES["M1.b"] - low
    vdd_low = frame.height - frame.rail // 2
    strip = strip_bottom(frame)
    half = CONT // 2
    t0, t1 = (low + track for track in FingerRow.TRACKS)

    # Check fingers against the lower band, every pair wide enough for two drain tracks
    least = FingerRow.two_tracks()
    band = activ_top - low
    finger = {number: fingers(m[number], band, least)[1] for number in (1, 3, 5, 6, 8, 9)}
    finger.update({number: fingers(m[number], band)[1] for number in (7, 10, 11)})

    # Set the drain tracks of the pair and the quad at the ends of their columns, to keep Q and Q_N apart
    # The clock pair and XM7 lower only the track that carries sd. Raising sq and the tail as well brings them
    # nearer the cks_n and VBN bridges, and the extracted divider ran slower that way.
    apart = (floor + VIA_PAD_LONG // 2,
             min(finger[1], finger[3]) - RULES["Cnt.c"] + RULES["M1.c1"] - VIA_PAD_LONG // 2)
    lowered = (apart[0], FingerRow.TRACKS[1])
    y_low, y_high, y_mid = low + apart[0], low + apart[1], low + lowered[1]

    # Place the clock stage at the left side: XM8 and XM9 on one source column, each finger as drawn
    stage_ck = FingerRow(canvas, EDGE_GAP, low, m[8].l, finger[8], [(n["ck"], n["cks_n"])] * (m[8].ng // 2),
                         n["cs"], floor)
    stage_ck_n = FingerRow(canvas, stage_ck.columns[-1] - half - RULES["Cnt.c"], low, m[9].l, finger[9],
                           [(n["ck_n"], n["cks"])] * (m[9].ng // 2), n["cs"], floor, joined=stage_ck)

    # Place the clock pair after the two risers that carry cks_n and cks over to it, XM5 and XM6 units spread
    x_cks_n = stage_ck_n.outers()[-1] + RISER_TO_COLUMN
    x_cks = x_cks_n + RISER_PITCH
    x = x_cks + RISER_TO_COLUMN - half - RULES["Cnt.c"]
    total = (m[5].ng + m[6].ng) // 2
    probe = FingerRow(Canvas("probe"), x, low, m[5].l, finger[5], [(None, None)] * total, n["tail"], floor)
    x4, x3, xm5_units = clock_loads(probe, m[5].ng // 2, r, n)
    clock_units = [(n["cks"], n["sd"]) if index in xm5_units else (n["cks_n"], n["sq"]) for index in range(total)]
    clock = FingerRow(canvas, x, low, m[5].l, finger[5], clock_units, n["tail"], floor, tracks=lowered)

    # Set the Metal2 levels over the rows, and one more above them for a wire that crosses without a via
    l1, l2, l3 = levels([stage_ck, stage_ck_n, clock], frame)[:3]
    over = l3 + TRACK_PITCH

    # Place the stacked tails past the risers that take sq up and the tail down: XM7 below, XM11 mirrored on its
    # bridges
    x_sq = clock.outers()[-1] + RISER_TO_COLUMN
    x_tail = x_sq + END_TO_END
    x = x_tail + RISER_TO_COLUMN - half - RULES["Cnt.c"]
    lower = FingerRow(canvas, x, low, m[7].l, finger[7], [(n["vbn"], n["tail"])] * (m[7].ng // 2), n["vss"], floor,
                      tracks=lowered)
    y_bias = lower.y(lower.gate_row)
    upper_base = y_bias + lower.gate_row
    upper = FingerRow(canvas, x, upper_base, m[11].l, finger[11], [(n["vbn"], n["ct"])] * (m[11].ng // 2),
                      n["vss"], upper_base - vdd_low + RULES["M1.b"], mirror=True, bridges=False)
    expect(upper_base + RULES["NW.d"] <= strip, "the mirrored tail row reaches into the NWell strip")

    # Place the series device past the stack, as high as NW.d under the strip allows
    series_base = strip - RULES["NW.d"] - finger[10]
    series = FingerRow(canvas, lower.right + RULES["Act.b"], series_base, m[10].l, finger[10],
                       [(n["vdd"], n["ct"])] * (m[10].ng // 2), n["cs"], 0)
    x_series_cs = series.outers()[-1]

    # Set the columns past the series device: sq up over the pair, sd up to its source, the D_N and D pins
    x_sq_up = x_series_cs + END_TO_JOG
    x_sd = x_sq_up + END_TO_END
    x_d_n = ceil_to(x_sd + RISER_PITCH, SITE)
    x_d = x_d_n + SITE

    # Place the data pair and the quad, each with its halves interleaved, sq coming down on the quad's first column
    x = x_d + RISER_TO_COLUMN - half - RULES["Cnt.c"]
    pair = FingerRow(canvas, x, low, m[1].l, finger[1], alternate(m[1], m[2]), n["sd"], floor, tracks=apart)
    x = max(pair.right + RULES["Act.b"], pair.outers()[-1] + END_TO_JOG - half - RULES["Cnt.c"])
    quad = FingerRow(canvas, x, low, m[3].l, finger[3], alternate(m[3], m[4]), n["sq"], floor, tracks=apart)
    y_q_n, y_q = y_low, y_high
    x_sq_down = quad.outers()[0]

    # Place the Q_N and Q pins past the quad, on site columns
    x_q_n = ceil_to(quad.outers()[-1] + RISER_TO_COLUMN, SITE)
    x_q = x_q_n + SITE
    width = x_q + SITE

    # Draw the frame: the left NWell band over the clock loads, the right one over the quad's
    index_q, x1, x2 = quad_loads(quad, n, r)
    left_band = upper.left - RULES["NW.d"]
    right_band = series.right + RULES["NW.d"]
    expect(x3 + r[3].l + Resistor.REACH <= left_band, "the clock pair's loads reach the stacked tails")
    expect(x1 - Resistor.REACH >= right_band, "the quad's loads reach past the right NWell band")
    draw_frame(canvas, frame, width, wells=(left_band, right_band, strip))

    # Join the clock stage: cks_n and cks over the diffusion, CK and CK_N on the bridges, cs above
    y_ck, y_ck_n = stage_ck.y(stage_ck.gate_row), stage_ck_n.y(stage_ck_n.gate_row)
    ck_tracks = stage_ck.join(drains={n["cks_n"]: 0}, gates={n["ck"]: y_ck}, source=l1)
    ck_n_tracks = stage_ck_n.join(drains={n["cks"]: 1}, gates={n["ck_n"]: y_ck_n}, source=l1)

    # Carry cks_n and cks on two risers to the clock pair's gates: cks_n on its bridges, cks above its source
    clock_tracks = clock.join(drains={n["sd"]: 0, n["sq"]: 1}, gates={n["cks_n"]: clock.y(clock.gate_row),
                                                                        n["cks"]: l2}, source=l1)
    y_clock = clock.y(clock.gate_row)
    riser(canvas, x_cks_n, t0 - VIA_PAD_LONG // 2, y_clock + VIA_PAD_LONG // 2, vias=(t0, y_clock))
    riser(canvas, x_cks, t1 - VIA_PAD_LONG // 2, l2 + VIA_PAD_LONG // 2, vias=(t1, l2))
    canvas.track(t0, ck_tracks[(n["cks_n"], t0)][0], x_cks_n)
    canvas.track(t1, ck_n_tracks[(n["cks"], t1)][0], x_cks)
    canvas.track(y_clock, x_cks_n, clock_tracks[(n["cks_n"], y_clock)][1])
    canvas.track(l2, x_cks, clock_tracks[(n["cks"], l2)][1])
    canvas.text("Metal2.text", n["cks_n"], (stage_ck.inner(0) + stage_ck.inner(1)) // 2, t0)
    canvas.text("Metal2.text", n["cks"], (stage_ck_n.inner(0) + stage_ck_n.inner(1)) // 2, t1)

    # Bring CK and CK_N up to pins from the bridges nearest the site grid, XR5 over the rest of the stage
    turn = l1 + VIA_PAD_LONG // 2 + RULES["M1.b"]
    top = vdd_low - RULES["M1.b"]

    def nearest(row, indices):
        return min(indices, key=lambda index: abs(row.inner(index) - round(row.inner(index) / SITE) * SITE))

    index_ck = nearest(stage_ck, range(len(stage_ck.units)))
    index_ck_n = nearest(stage_ck_n, range(max(1, len(stage_ck_n.units) // 2)))
    for row, index, net in ((stage_ck, index_ck, n["ck"]), (stage_ck_n, index_ck_n, n["ck_n"])):
        row.bridge_up(index, turn, via=False)
        grid_pin(canvas, net, row.inner(index), turn, turn, top, PIN_WIDTH)
    grid_ck_n = round(stage_ck_n.inner(index_ck_n) / SITE) * SITE

    # Draw the clock loads: XR5 over the stage, cm head towards the pair, XR4 and XR3 over the pair
    widest = max(load.w for load in r.values())
    y_r = resistor_top(frame) - widest
    head_low = y_r + 20
    x5 = stage_ck_n.outers()[-1] - r[5].l - Resistor.REACH
    expect(x5 - Resistor.REACH >= grid_ck_n + PIN_WIDTH // 2 + RULES["Gat.b"], "XR5 reaches the CK_N pin")
    loads = {number: Resistor(canvas, x, y_r, r[number].w, r[number].l) for number, x in ((5, x5), (4, x4), (3, x3))}
    clock.bridge_up(0, head_low, via=False)
    stub_to_head(canvas, clock.inner(len(clock.units) - 1), l2, head_low)
    cm_heads = (loads[5].heads[1], loads[4].heads[1], loads[3].heads[0])
    for head in cm_heads:
        canvas.via(head, l3)
    canvas.track(l3, cm_heads[0], cm_heads[-1])
    canvas.box("Metal1", loads[5].heads[0] - HEAD_HALF, head_low, loads[5].heads[0] + HEAD_HALF, vdd_low)

    # Join the stacked tails: XM7 drains over the diffusion, VBN on the shared bridges, XM11 drains above
    for index in range(len(lower.units)):
        lower.column_to_track(lower.inner(index), 1)
        lower.bridge_via(index)
    for column in lower.outers():
        lower.column_to_rail(column, 0)
    for column in upper.outers():
        upper.column_to_rail(column, 0)
    for index in range(len(upper.units)):
        upper.column_up(upper.inner(index), l3)
    last = lower.inner(len(lower.units) - 1)
    canvas.track(y_mid, x_tail, last)
    canvas.track(y_bias, lower.inner(0), last)
    canvas.text("Metal2.text", n["tail"], (lower.inner(0) + lower.inner(1)) // 2, y_mid)

    # Take the tail from the clock pair's source down to the XM7 drains, and sq from its drains up over the stack
    riser(canvas, x_sq, y_mid - VIA_PAD_LONG // 2, l2 + VIA_PAD_LONG // 2, vias=(y_mid, l2))
    riser(canvas, x_tail, y_mid - VIA_PAD_LONG // 2, l1 + VIA_PAD_LONG // 2, vias=(y_mid, l1))
    canvas.track(y_mid, clock_tracks[(n["sq"], y_mid)][0], x_sq)
    canvas.track(l1, clock_tracks[(n["tail"], l1)][0], x_tail)

    # Hold the series gates at VDD, join its sources (ct) to the XM11 drains and its drains (cs) to the stage over
    # everything between, on the level above L3
    series.tie_bridges(vdd_low)
    for index in range(len(series.units)):
        canvas.via(series.inner(index), l3, vertical=False)
    for column in series.outers():
        series.column_up(column, l2)
    canvas.track(l3, upper.inner(0), series.inner(len(series.units) - 1))
    canvas.track(l2, series.outers()[0], x_series_cs)
    x_stage_cs = max(column for column in stage_ck.outers() + stage_ck_n.outers()
                     if column + END_TO_JOG <= loads[5].heads[1])
    expect(x_stage_cs - END_TO_JOG >= grid_ck_n + PIN_WIDTH // 2, "the wire from cs passes over the CK_N pin")
    canvas.jog(x_stage_cs, l1, over)
    canvas.jog(x_series_cs, l2, over)
    canvas.box("Metal2", x_stage_cs - TRACK // 2, over - TRACK // 2, x_series_cs + TRACK // 2, over + TRACK // 2)

    # Carry sd over the stack on its first track and sq on L2, then on L1 under the series device
    canvas.track(y_low, clock_tracks[(n["sd"], y_low)][0], x_sd)
    x_sq_drop = upper.inner(len(upper.units) // 2)
    canvas.track(l2, x_sq, x_sq_drop)
    canvas.jog(x_sq_drop, l2, l1)
    canvas.track(l1, x_sq_drop, x_sq_up)
    canvas.text("Metal2.text", n["sd"], (lower.inner(0) + lower.inner(1)) // 2, y_low)
    canvas.text("Metal2.text", n["sq"], (lower.inner(1) + lower.inner(2)) // 2, l2)

    # Bring VBN out on a Metal2 pin under the series device, between sd and sq
    x_bias = ceil_to(last + END_TO_END, SITE)
    canvas.track(y_bias, last, x_bias)
    canvas.pin(n["vbn"], "Metal2", x_bias - TRACK // 2, y_low + TRACK // 2 + RULES["M2.b"], x_bias + TRACK // 2,
               l1 - TRACK // 2 - RULES["M2.b"])

    # Join the data pair and the quad: Q_N and Q over both, D on the bridges, sd and sq, D_N above
    # The Q_N gates of the quad go up to L3, to keep L2 empty between them and sq.
    y_pair, y_quad = pair.y(pair.gate_row), quad.y(quad.gate_row)
    pair_tracks = pair.join(drains={n["q_n"]: 0, n["q"]: 1}, gates={n["d"]: y_pair, n["d_n"]: l2}, source=l1)
    quad_tracks = quad.join(drains={n["q_n"]: 0, n["q"]: 1}, gates={n["q_n"]: l3}, source=l1)
    canvas.track(y_q_n, pair_tracks[(n["q_n"], y_q_n)][1], x_q_n)
    canvas.track(y_q, pair_tracks[(n["q"], y_q)][1], x_q)
    canvas.track(l3, quad_tracks[(n["q_n"], l3)][1], x_q_n)

    # Drop each Q bridge of the quad straight onto the Q drain track, so that no gate track runs along the row
    for index, (gate, _) in enumerate(quad.units):
        if gate == n["q"]:
            quad.bridge_via(index)
            x = quad.inner(index)
            canvas.box("Metal2", x - TRACK // 2, y_q, x + TRACK // 2, y_quad + REACH)

    # Bring sd up to the pair's source, and sq over the pair above L3, clear of D_N, down to the quad's source
    riser(canvas, x_sd, y_low - VIA_PAD_LONG // 2, l1 + VIA_PAD_LONG // 2, vias=(y_low, l1))
    canvas.track(l1, x_sd, pair.outers()[0])
    canvas.jog(x_sq_up, l1, over)
    canvas.track(over, x_sq_up, x_sq_down)
    canvas.jog(x_sq_down, over, l1)

    # Bring D and D_N down to pins beside the pair
    # The pins stop short of the rail, leaving room for a router's via with M2.b on either side under the D track.
    pin_low = y_pair - TRACK // 2 - 2 * RULES["M2.b"] - 2 * REACH
    canvas.track(y_pair, x_d, pair_tracks[(n["d"], y_pair)][0])
    canvas.track(l2, x_d_n, pair_tracks[(n["d_n"], l2)][0])
    for x, y, net in ((x_d, y_pair, n["d"]), (x_d_n, l2, n["d_n"])):
        box = riser(canvas, x, pin_low, y + VIA_PAD_LONG // 2, vias=(y,), width=PIN_WIDTH)
        canvas.pin(net, "Metal1", *box)

    # Draw the quad's loads: the Q head on an XM3 bridge, the Q_N head on the next XM4 stub, VDD heads to the rail
    load_q = Resistor(canvas, x1, y_r, r[1].w, r[1].l)
    load_q_n = Resistor(canvas, x2, y_r, r[2].w, r[2].l)
    quad.bridge_up(index_q, head_low, via=False)
    stub_to_head(canvas, quad.inner(index_q + 1), l3, head_low)
    for head in (load_q.heads[0], load_q_n.heads[1]):
        canvas.box("Metal1", head - HEAD_HALF, head_low, head + HEAD_HALF, vdd_low)

    # Bring Q_N and Q up to pins past the quad, ending them at L3 (Q_N) and L1 (Q) to keep them short
    for x, y, end, vias, net in ((x_q_n, y_q_n, l3, (y_q_n, l3), n["q_n"]), (x_q, y_q, l1, (y_q,), n["q"])):
        box = riser(canvas, x, y - VIA_PAD_LONG // 2, end + VIA_PAD_LONG // 2, vias=vias, width=PIN_WIDTH)
        canvas.pin(net, "Metal1", *box)

    rows = {"XM1/XM2": pair, "XM3/XM4": quad, "XM5/XM6": clock, "XM7": lower, "XM8": stage_ck, "XM9": stage_ck_n,
            "XM10": series, "XM11": upper}
    return canvas, width, rows
