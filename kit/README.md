# Kit tables

Each table in this folder is measured from the IHP SG13G2 kit under `$PDK_ROOT` and is committed with the script that writes it. Do not edit a table. Run its script again instead.

## Row frame edges

`edges.csv` holds the row frame of every cell in `sg13g2_stdcell.gds`. Each layer is merged per cell and split into bands, which are the disjoint y intervals of the merged region. A band records its x extent relative to the cell's left and right boundary, taken from prBoundary (189/4) or, where a cell has none, from its size in the kit's LEF. A band is marked `whole` when it fills its own bounding rectangle, so a notched band is never mistaken for a box.

| Layer | GDS | Zone | What is recorded |
|---|---|---|---|
| NWell | 31/0 | cell | every band of the cell |
| pSD | 14/0 | cell | every band of the cell |
| Metal1 | 8/0 | VSS, VDD | the bands that cover the whole cell width (the rails) |
| Activ | 1/0 | VSS, VDD | the part under each rail |
| nSD | 7/0 | VSS, VDD | the part under each rail |
| `substrate_tie` | Activ inside pSD | VSS | each connected piece under the rail |
| `nwell_tie` | Activ inside NWell, outside pSD | VDD | each connected piece under the rail |

A tie row is one connected piece of the tie rather than a band, so that a gap in the tie is never hidden. A tie that runs over the whole cell width is a single row with `x_left` and `x_right` both at 0.000 (or past the boundary), while a tie with a gap gives one row for each piece.

To measure the kit again, run the script from the repository root. It prints each statement below with the number of cells that bear it out.

```
python kit/measure_edges.py
```

`tests/test_frame.py` measures the kit again and fails when the result differs from the committed table, or when `PDK_ROOT` is not set.

### Results

These figures come from `python kit/measure_edges.py` on the GDS whose sha256 is given in the table's header. Every count is out of 84 cells.

| Statement | Cells | Result |
|---|---|---|
| NWell reaches y = 4.17 um | 84 | holds |
| NWell bottom is at y = 1.75 um | 72 | holds, the other 12 lie at 1.595 (1), 1.615 (1), 1.62 (1), 1.65 (4), 1.67 (1) and 1.74 um (4) |
| NWell bottom is at y = 1.75 um at both abutment edges | 84 | holds |
| NWell overhangs each side by 0.24 um | 79 | differs, `nor2b_1` and `nor2b_2` overhang 0.27 um on the left, `o21ai_1` 0.29 um on the right, `dlhq_1` 0.25 and 0.30 um, `slgcp_1` 0.30 um on both sides |
| pSD is two bands | 84 | holds |
| The lower pSD band is y = -0.18 to 0.18 um | 84 | holds |
| The upper pSD band reaches y = 3.60 um | 84 | holds |
| The upper pSD band starts at 1.60 or 1.76 um | 73 | differs, it starts at 1.76 um in 72 cells and at 1.60, 1.625, 1.63, 1.66 (6), 1.68 and 1.75 um (2) in the others |
| The upper pSD band starts 0.01 um above the NWell bottom | 81 | differs, 0.005 um above it in `dlhq_1` and 0.08 um below it in `dfrbp_1` and `dfrbpq_1` (1.66 against 1.74 um) |
| No pSD lies between y = 0.18 and 1.75 um | 74 | differs in the 10 cells whose upper pSD band starts below 1.75 um (0.10 to 0.47 um2 each) |
| No pSD lies above y = 0.18 um outside NWell | 77 | differs in `dfrbp_1`, `dfrbp_2`, `dfrbpq_1`, `dfrbpq_2`, `dllr_1`, `sdfrbp_2` and `sdfrbpq_2`, where the lower pSD edge runs below a local NWell step (0.005 to 0.45 um2 each) |
| The VSS and VDD rails are 0.44 um wide, centred on y = 0 and 3.78 um | 84 | holds, `nor3_2` has its VSS rail 5 nm past its right boundary |
| A substrate tie (Activ in pSD) lies under the VSS rail | 84 | holds |
| An NWell tie (Activ in NWell, outside pSD) lies under the VDD rail | 84 | holds |
| No nSD lies under either rail | 84 | holds |
| The substrate tie is one piece over the whole cell width | 84 | holds |
| The NWell tie is one piece over the whole cell width | 84 | holds |

Note that every departure from the main figures sits inside the cell. At the abutment edges, NWell starts at 1.75 um in all 84 cells.

## Frame check

`plisk/frame.py` measures a plisk cell in the same way as the kit's cells and holds it to the main figures of the table. The main figure is the value that the most kit cells share, and the table is rejected when two values are equally common. You get those figures from `frame.kit_frame()`, which the layout generator uses to draw the frame.

| Figure | Field of `kit_frame()` | Value (um) |
|---|---|---|
| Row height | `row_height` | 3.78 |
| Site width | `site_width` | 0.48 |
| NWell bottom | `nwell_bottom` | 1.75 |
| NWell top | `nwell_top` | 4.17 |
| NWell overhang, each side | `nwell_overhang` | 0.24 |
| pSD tie band | `psd_tie_band` | -0.18 to 0.18 |
| pSD PMOS band | `psd_pmos_band_bottom`, `psd_pmos_band_top` | 1.76 to 3.60 |
| pSD overhang, each side | `psd_overhang` | 0.07 |
| Largest pSD overhang of any kit cell | `psd_overhang_largest` | 0.30 |
| Rail width | `rail_width` | 0.44 |
| Rail centres | `vss_rail_centre`, `vdd_rail_centre` | 0 and 3.78 |
| Substrate tie Activ | `substrate_tie_band` | -0.15 to 0.15 |
| NWell tie Activ | `nwell_tie_band` | 3.63 to 3.93 |
| Ties run over the whole cell width | `substrate_tie_spans_width`, `nwell_tie_spans_width` | yes, both |

Every layout module in `plisk/layout/` declares its frame beside its cell name, as `FRAME = "full"` or `FRAME = "compact"`, and `plisk build` checks each cell against the frame that it declares. Both `plk_bias_1` and `plk_cmlbuf_1` declare the full frame today. To check one cell, run the following. It prints one line for each failure and exits with status 1, or prints `full frame holds` (or `compact frame holds`) and exits with status 0.

```
python -m plisk.frame build/gds/plk_cmlbuf_1.gds plk_cmlbuf_1 --frame full
```

From Python, `frame.check(gds, cell_name, kind)` returns the same failures as a list, which is empty when the frame holds.

### Both frames

A cell of either frame must meet all of the following:

- prBoundary starts at the origin, is exactly 3.78 um high and is a whole number of 0.48 um sites wide.
- Each Metal1 rail covers the whole cell width with the main width and centre, and ends at the boundary.
- A substrate tie (Activ inside pSD) lies under the VSS rail, and an NWell tie (Activ inside NWell and outside pSD) lies under the VDD rail. Each tie must be one connected piece from the left boundary to the right one, because the kit's cells tie over their whole width. A tie is held to this only while the table's main figure says so.
- No NMOS Activ (Activ outside pSD and outside NWell) lies nearer to NWell than NW.d. Activ that touches NWell counts as a distance of zero.
- Every rppd body (a GatPoly polygon that overlaps PolyRes, 128/0) and the pSD polygon around it lie wholly inside NWell or wholly outside it. The kit's LVS joins the resistor's substrate marker to both wells, so a body across an NWell edge shorts VDD to VSS.

### Full frame

The full frame is for cells with PMOS devices. Its NWell and upper pSD band run over the whole cell, so it joins the kit's neighbours without a notch.

- NWell is one rectangle, with its bottom, top and overhangs at the main figures.
- pSD is the two bands of the table, each one rectangle with its edges and overhangs at the main figures.
- No pSD lies between 0.185 um (the tie band top plus the edge tolerance) and the NWell bottom, over any x.

### Compact frame

The compact frame is for cells with NMOS devices alone. NWell is kept to the kit's band at each abutment edge and a strip along the top that holds the NWell tie, so the NMOS region between the edge bands reaches up to the strip.

- NWell is one polygon after merging.
- Outside each abutment edge, NWell is exactly the kit's band (x = -0.24 to 0 um on the left, W to W + 0.24 um on the right, y = 1.75 to 4.17 um). It continues at that height for at least NW.a inside the boundary, and no NWell lies below 1.75 um within NW.a of the edge.
- NWell covers the whole width from y = 3.39 um (the NWell tie bottom less NW.e) up to 4.17 um. This strip holds the NWell tie and joins the two edge bands.
- pSD holds the kit's tie band, whole. Over each edge band it holds the kit's upper band (y = 1.76 to 3.60 um, 0.07 um past the boundary) as one rectangle that is at least pSD.a wide and lies inside NWell.
- Every other pSD polygon must be an rppd implant (it overlaps PolyRes) that lies wholly inside NWell and keeps 0.61 um from the left and right boundary. Other pSD below the strip, for example over an interior NMOS, fails.
- Activ inside pSD lies only in the substrate tie under the VSS rail, so the cell holds no PMOS.

The clearance of an rppd implant is pSD.b plus the largest pSD overhang of any kit cell in the table. A filler or decap that abuts the cell brings its own pSD that far past the shared edge.

### Limits

The rule values are read from the kit's KLayout rule deck, `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json` (table `drc_rules`), through `kit.drc_rules()`. The kit figures come from `kit_frame()`.

| Limit | Frame | Value (um) | Source |
|---|---|---|---|
| Edge, width or centre against its kit figure | both | 0.005 | `EDGE_TOLERANCE` in `plisk/frame.py` |
| Cell height and width against the row and site grid | both | 0 | `GRID_TOLERANCE` in `plisk/frame.py` |
| NMOS Activ to NWell, least | both | 0.31 | `NW_d` |
| NWell edge band inside the boundary, least width | compact | 0.62 | `NW_a` |
| NWell strip below the NWell tie, least | compact | 0.24 | `NW_e`, with `nwell_tie_band` |
| pSD edge band, least width | compact | 0.31 | `pSD_a` |
| rppd implant to the left and right boundary, least | compact | 0.61 | `pSD_b` (0.31) plus `psd_overhang_largest` (0.30) |

Every figure measured from the kit (an edge, a band height, an overhang) is held within `EDGE_TOLERANCE`, and a tie may end 5 nm short of the boundary. Every limit taken from the kit's rules (NW.a, NW.d, NW.e, pSD.a and pSD.b with the largest overhang) is held exactly, as the kit's DRC deck holds it, and pSD that must lie inside NWell must not pass its edge at all. The check fails, rather than passes, on a missing or unreadable GDS, a GDS without the cell, a cell without prBoundary, a missing or unparsed edge table, a missing or unparsed rule deck, a rule missing from the deck and a frame other than `full` or `compact`.

The kit's own `sg13g2_inv_1` holds the full frame, while the 12 kit cells with a lower NWell edge do not, because plisk cells keep the NWell band whole. `tests/test_frame.py` draws a clean cell of each frame with `klayout.db`, and for every limit a case that sits at it (a kit figure at its tolerance, a rule exactly at the rule) and holds, and a case 1 nm past it that fails.

## Densities

`densities.toml` holds the current density of each position in a CML stack. It is derived from an ngspice sweep of one `sg13_lv_nmos` of W = 1 um at both corners, each position at the gate length that it is drawn with, and it is written with the scripts `plisk/sweep.py` and `plisk/density.py`. Run the command below from the repository root. It runs one single-threaded ngspice per corner in `build/sweep/typ` and `build/sweep/slow`, prints its progress and rewrites the table in about 15 s.

```
python -m plisk.sweep
```

A density is the tail current per um of width of one device, which is the current that the device carries when it is fully switched. You size a device as W = I_tail / density. A balanced pair carries half of that in each device, and the quad at self-oscillation a quarter.

### Sweep

Each position is swept at 33 densities from 0.00125 to 0.32 mA/um in quarter-octave steps, so that half and a quarter of every candidate lie on the grid. The candidates are the 25 densities from 0.005 mA/um up. An ideal current forces each point. Where the gate is fixed, the source finds its own level. Where the source is fixed, a bounded servo drives the gate until the drain sits at its level. The body is at 0 V, so VGS includes body effect. The swing is k VDD with k = 0.3, and the tail drain is at 0.20 V (typ) and 0.19 V (slow).

| Position | L (um) | Gate | Drain | Source |
|---|---|---|---|---|
| `pair` (switching and data pair) | 0.13 | VDD | VDD - swing/2 | free |
| `quad` (latching quad) | 0.13 | VDD | VDD - swing | free |
| `clock` (clock pair, up to 0.16 mA/um) | 0.13 | servo | tail drain + 0.1 V | tail drain |
| `tail` (up to 0.16 mA/um) | 0.3 | servo | tail drain | 0 V |

The tails are drawn at L = 0.3 um for output resistance and matching, so they are swept at that length. Above 0.16 mA/um neither the clock pair nor the long tail can carry its current at its drain voltage with the gate at 2.5 V, so those points are left out.

The sweep records VGS, VTH, gm, gds and Cgg at every point. Cgg is taken from the gate current of a 1 MHz AC run, and fT = gm / (2 pi Cgg). For the pair it also records the share of an ideal tail that the on device takes with its gates at VDD and VDD - 0.25 V. Each drain of that steering pair is loaded from VDD by an ideal resistor R_L = swing / I_tail, as in a real stage. The off half's drain therefore sits near VDD, and at L = 0.13 um that higher drain voltage lets it carry more of the tail than it would at the common mode. With both drains held at VDD - swing/2, a pair at 0.028 mA/um steers 95.7% at slow, while with loads it steers 93.9% (`test_loads_cost_steering` in `tests/test_sweep.py` prints both).

k in the sweep is the product of tail current and load over VDD. In `plk_bias_1` that product sits at 0.299 VDD at slow and 0.307 VDD at typ, which is above the divider's k of 0.29 because of the offset of the bias amplifier (see `cells/README.md`). The sweep therefore keeps k = 0.3. It is `SWING_FRACTION` in `plisk/sweep.py`, and the picker takes its swing from the same value.

Each results file records the gate length of every position and the k that the loads were sized for. The parser rejects a results file with a missing, repeated, unparsed or non-finite entry, a gate length or k other than the expected one, a fixed terminal more than 1 mV from its level, a steering drain more than 1 mV from VDD less its load drop, or a current more than 2% from its target.

### Rules

The picker applies the rules below in order at the slow corner, and then keeps the density with the highest fT at typ. If no density passes a rule, it stops with an error that names the rule.

| Position | Gain | Headroom |
|---|---|---|
| `pair` | gm R_L >= 1.4 at half the tail, and at least 95% steering | VGS <= VDD - 0.19 V - 0.1 V |
| `quad` | gm R_L >= 2 at half the tail, and > 1.3 at a quarter | VGS <= VDD - 0.19 V - 0.1 V |
| `clock` | | VGS - VTH <= what the pair and quad leave above the tail drain |
| `tail` | | VGS - VTH <= 0.19 V |

gm R_L is taken from gm/ID, as gm/ID × swing / 2 at half the tail and gm/ID × swing / 4 at a quarter, where gm/ID is read at the current that each device carries. The 0.1 V kept across the clock pair is 3 kT/q at 125 C, where a weak-inversion drain current is within 5% of saturation.

### Results

These figures come from `python -m plisk.sweep`. VGS and gm R_L are at slow, fT at typ.

| Position | Density (mA/um) | Deciding rule | VGS slow (V) | VGS typ (V) | gm R_L | fT typ (GHz) |
|---|---|---|---|---|---|---|
| `pair` | 0.0200 | steering, 95.9% | 0.673 | 0.674 | 1.78 | 19.2 |
| `quad` | 0.0100 | gm R_L at a quarter of the tail, 1.33 | 0.627 | 0.634 | 2.22 at half | 12.2 |
| `clock` | 0.0168 | VGS - VTH of 0.209 V in 0.217 V | 0.697 | 0.676 | | 12.7 |
| `tail` (L = 0.3 um) | 0.0100 | VGS - VTH of 0.182 V in 0.19 V | 0.503 | 0.481 | | 6.0 |

The pair's gain alone would allow 0.040 mA/um (gm R_L 1.42). The steering rule holds it to 0.020 mA/um, because the next step of the grid (0.0238 mA/um) steers 94.99%. The quad and the tails are therefore about twice as wide as the pair. The clock pair gains room from the lower VGS of the pair. The long tail has a lower threshold than the short devices at slow (0.32 V against 0.47 V at L = 0.13 um), and the next step of the grid (0.0119 mA/um) needs 0.204 V of overdrive.

### Tests

`tests/test_density.py` holds the picker to each limit from both sides on synthetic sweeps and checks that the committed runs in `tests/cases/sweep/` give this table, with the pair and the tail each at the densest step that passes its deciding rule. `tests/test_sweep.py` checks the parser on broken copies of those runs, including a tail swept at the pair's length, a steering pair with its drains held at the common mode and a run for another k, and checks that every position is netlisted at its own length and every steering drain has its load. It runs one pair at 0.028 mA/um at slow with held drains and with loads, which must give at least 95% and less than 95%. It also runs the typ sweep and compares fT of the pair at 0.04 mA/um with gm / (2 pi Cgg) from the raw results and with the frequency where |i_d / i_g| crosses 1 in a separate AC run (29.2 and 32.9 GHz). The two must agree within 20%. When you rewrite the table, copy `build/sweep/typ/results.txt` and `build/sweep/slow/results.txt` to `tests/cases/sweep/typ.txt` and `slow.txt`, and make the broken copies `slow_garbled.txt` and `slow_nan.txt` from the new `slow.txt` as their first lines describe.
