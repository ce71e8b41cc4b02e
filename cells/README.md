# Cells

Each cell has its own folder with the xschem schematic (`CELL.sch`) and symbol (`CELL.sym`). You netlist a cell with `plisk build CELL --netlist-only`, which writes `build/netlist/CELL.spice` as a `.subckt` in the port order of the symbol. The layout is drawn from that netlist, so the instance and net names below are the ones the layout must carry. Every device is drawn with exactly the finger count (`ng`) of its schematic.

## plk_cmlbuf_1

The buffer is a resistively loaded pair (XM1, XM2) on a tail (XM4) biased from VBN. XM3 is an always-on series device between the pair source (`src`) and the tail drain (`tail`). Its gate is on VDD and it runs in the linear region, so it drops the tail drain to about the replica tail drain voltage (`rt` in plk_bias_1) and every tail in the library sees the same drain voltage.

| Port | Direction | Function |
|---|---|---|
| A, A_N | in | CML input pair |
| X, X_N | out | CML output pair |
| VBN | in | tail bias from plk_bias_1 |
| VDD, VSS | supply | |

| Instance | Device | Terminals | w (um) | l (um) | ng | Finger (um) |
|---|---|---|---|---|---|---|
| XR1 | rppd | VDD, X, body VSS | 0.5 | 3.0 | | |
| XR2 | rppd | VDD, X_N, body VSS | 0.5 | 3.0 | | |
| XM1 | sg13_lv_nmos | X_N, A, src | 8.8 | 0.13 | 10 | 0.88 |
| XM2 | sg13_lv_nmos | X, A_N, src | 8.8 | 0.13 | 10 | 0.88 |
| XM3 | sg13_lv_nmos | src, VDD, tail | 2.4 | 0.13 | 4 | 0.6 |
| XM4 | sg13_lv_nmos | tail, VBN, VSS | 19.8 | 0.3 | 22 | 0.9 |

Every device has m = 1.

### Layout

The buffer holds NMOS devices alone, so it is drawn on the compact frame of the architecture ("Row frame"), 22.08 by 3.78 um (46 sites, 83.46 um2). On the full frame it was 33.12 um wide (69 sites, 125.19 um2). NWell is one piece: the kit's band over the left 11.425 um, the kit's band 0.62 um wide at the right edge, and a strip from y = 3.39 um to the top that holds the NWell tie under VDD and joins the two.

| Region | x (um) | What it holds |
|---|---|---|
| Left NWell band, lower half | 0.48 to 11.52 | X_N pin, XM1 and XM2 as one merged device of twenty 0.88 um fingers on one source, X pin |
| Left NWell band, upper half | 0.96 to 11.425 | XR2 (X_N) and XR1 (X), VDD heads inwards, and the A and A_N pins between them |
| Interior, lower row | 11.74 to 21.56 | seven units (fourteen fingers) of XM4 |
| Interior, upper row | 11.74 to 17.48 | four units of XM4, mirrored, standing on the bridges of the first four lower units |
| Interior, upper row | 17.69 to 20.03 | XM3, gates tied up into the VDD rail |
| Right edge band | 21.46 to 22.08 | NWell only, with the VBN pin just left of it |

The pair units alternate between A and A_N, so that each half sees the same surroundings (architecture, "Devices"). XM1 drains join X_N and XM2 drains join X on two Metal2 tracks over the diffusion. A is joined on the bridge level, and the shared source and A_N on two tracks above it. The output head of each load sits at the outer end of the load, 0.81 um (X_N) and 0.43 um (X) from its pin, and joins it in the load row, so the outputs run no further than the pair.

Each mirrored tail unit shares one poly bridge with the lower unit under it, so four gates share three contacts. The sources between them run as one Metal1 column through the bridge level down to VSS. VBN joins the shared bridges on a Metal2 track. The lower and upper tail drains and the XM3 sources (`tail`) are joined on two Metal2 tracks and one vertical at the right end, beside which the VBN pin stands on its 0.48 um column.

| Pin | Layer | x (um) | y (um) |
|---|---|---|---|
| X_N | Metal1 | 0.48 | 0.50 to 3.21 |
| A | Metal1 | 5.28 | 2.60 to 3.35 |
| A_N | Metal1 | 6.24 | 2.60 to 3.35 |
| X | Metal1 | 11.52 | 0.91 to 3.21 |
| VBN | Metal2 | 20.64 | 1.365 to 2.33 |

These figures come from `plisk build plk_cmlbuf_1` and the LEF that it writes.

## plk_c2d_1

The CMOS to CML converter drives a resistively loaded pair (XM1, XM2) from a CMOS input. The inverter XN1/XP1 makes the complement of A, and XN2/XP2 inverts it again into `gate`, which drives XM1. The always-on pass gate XN3/XP3 takes A to XN4/XP4, which makes `gate_n` for XM2. The pass gate stands for the first inverter's delay, so the two gates switch together and the pair never sees both gates low at once. All four are kit-sized (the width of `sg13g2_inv_1`). X follows A.

The pair's gates swing rail to rail, so it steers the whole tail with narrow devices. Its source then sits about as low as the replica's tail drain (`rt` in plk_bias_1), so the cell needs no series device. At its operating point the tail drain is 0.282 V at typ and 0.178 V at slow, against 0.264 V and 0.175 V in the replica (ngspice operating point on the schematic, A high). A series device would pull the tail drain below the replica's and cut the tail current at slow.

| Port | Direction | Function |
|---|---|---|
| A | in | CMOS input |
| X, X_N | out | CML output pair |
| VBN | in | tail bias from plk_bias_1 |
| VDD, VSS | supply | |

| Instance | Device | Terminals | w (um) | l (um) | ng | Finger (um) |
|---|---|---|---|---|---|---|
| XN1, XP1 | sg13_lv_nmos, sg13_lv_pmos | inverter from A to ab | 0.74, 1.12 | 0.13 | 1 | 0.74, 1.12 |
| XN3, XP3 | sg13_lv_nmos, sg13_lv_pmos | pass gate from A to ad, gates on VDD and VSS | 0.74, 1.12 | 0.13 | 1 | 0.74, 1.12 |
| XN2, XP2 | sg13_lv_nmos, sg13_lv_pmos | inverter from ab to gate | 0.74, 1.12 | 0.13 | 1 | 0.74, 1.12 |
| XN4, XP4 | sg13_lv_nmos, sg13_lv_pmos | inverter from ad to gate_n | 0.74, 1.12 | 0.13 | 1 | 0.74, 1.12 |
| XR1 | rppd | VDD, X, body VSS | 0.5 | 3.0 | | |
| XR2 | rppd | VDD, X_N, body VSS | 0.5 | 3.0 | | |
| XM1 | sg13_lv_nmos | X_N, gate, src | 1.8 | 0.13 | 2 | 0.9 |
| XM2 | sg13_lv_nmos | X, gate_n, src | 1.8 | 0.13 | 2 | 0.9 |
| XM4 | sg13_lv_nmos | src, VBN, VSS | 19.8 | 0.3 | 22 | 0.9 |

Every device has m = 1. The name XM3 is not used, so that the pair and the tail keep the names they have in the buffer.

The pair was sized on the schematic at typ and slow with X loaded by two buffer inputs. A wider pair couples more of the rail-to-rail gate edge into X, past both settled levels. In the sizing trials, which still held a 4.8 um series device, a 4.4 um pair gave 472 mV peak to peak at typ, past the 450 mV row, and a 1.8 um pair 424 mV. Without the series device the 1.8 um pair gives 435 mV peak to peak and 374 mV settled (`plk_c2d_1` bench on the schematic), so each edge kicks X about 30 mV past its settled level.

### Layout

The converter holds PMOS devices, so it is drawn on the full frame, 23.04 by 3.78 um (48 sites, 87.09 um2). The CMOS devices stand in four columns at the left, each an NMOS finger under a PMOS finger (`CmosColumn` in `plisk/layout/draw.py`). From the left they are the inverter to `gate_n`, the pass gate, the inverter from A and the inverter to `gate`. Then come the X_N pin, the pair as one merged device of four 0.9 um fingers on one source, the tail of 22 fingers, which shares the pair's last source column, and the X pin. The loads lie in the NWell band, XR2 over the CMOS columns and the pair and XR1 over the right end of the tail.

| Pin | Layer | x (um) | y (um) |
|---|---|---|---|
| A | Metal1 | 3.36 | 1.83 to 2.09 |
| X_N | Metal1 | 4.80 | 0.50 to 2.75 |
| VBN | Metal2 | 14.88 | 1.815 to 3.23 |
| X | Metal1 | 22.56 | 0.91 to 2.75 |

These figures come from `plisk build plk_c2d_1` and the LEF that it writes.

## plk_d2c_1

The CML to CMOS converter steers its tail through a pair (XM1, XM2) into a PMOS mirror (XM5 as the diode, XM6). With A high, XM1 carries the tail into the diode and XM6 pulls `o` up to VDD. With A low, XM2 pulls `o` down to the pair's source. The inverter XN1/XP1 restores `o` to the rails, and XN2/XP2 (the width of `sg13g2_inv_2`) drives X. X follows A.

With A low, XM2 runs in the linear region with `o` near its source, so the source and the tail drain sit low. The cell therefore has no series device, and its pair is 7.2 um a side, so that the tail drain stays near the replica's in that state. On the schematic at slow the tail carries 192.4 uA with A high and 171.8 uA with A low (`plk_d2c_1` bench). In the sizing trials a 3.6 um pair with the buffer's 2.4 um series device carried only 97 uA with A low at slow.

| Port | Direction | Function |
|---|---|---|
| A, A_N | in | CML input pair |
| X | out | CMOS output |
| VBN | in | tail bias from plk_bias_1 |
| VDD, VSS | supply | |

| Instance | Device | Terminals | w (um) | l (um) | ng | Finger (um) |
|---|---|---|---|---|---|---|
| XM1 | sg13_lv_nmos | m, A, src | 7.2 | 0.13 | 8 | 0.9 |
| XM2 | sg13_lv_nmos | o, A_N, src | 7.2 | 0.13 | 8 | 0.9 |
| XM4 | sg13_lv_nmos | src, VBN, VSS | 19.8 | 0.3 | 22 | 0.9 |
| XM5 | sg13_lv_pmos | m, m, VDD (body VDD) | 4.0 | 0.13 | 4 | 1.0 |
| XM6 | sg13_lv_pmos | o, m, VDD (body VDD) | 4.0 | 0.13 | 4 | 1.0 |
| XN1, XP1 | sg13_lv_nmos, sg13_lv_pmos | inverter from o to ob | 0.74, 1.12 | 0.13 | 1 | 0.74, 1.12 |
| XN2, XP2 | sg13_lv_nmos, sg13_lv_pmos | inverter from ob to X | 1.48, 2.24 | 0.13 | 2 | 0.74, 1.12 |

Every device has m = 1. The name XM3 is not used, as in plk_c2d_1.

`o` swings from about 0.2 V to VDD, so the first inverter's threshold sets the duty cycle. XN1/XP1 has the widths of the kit's `sg13g2_inv_1`. In the sizing trials (a 4.4 um pair and a series device, X into four flop clock pins) it gave 52.1% at typ and 50.5% at slow, against 49.0% and 45.6% with a PMOS twice as wide.

### Layout

The converter holds PMOS devices, so it is drawn on the full frame, 27.36 by 3.78 um (57 sites, 103.42 um2). From the left stand the tail of 22 fingers, the pair as one merged device of sixteen 0.9 um fingers on one source with A and A_N units alternating, the inverter to `ob` and the two-finger inverter to X. The mirror XM5/XM6 is one merged device in the NWell band over the right end of the tail. Tail and mirror rows are drawn tight (contacts at the Activ edge away from the bridges), so that their bridges keep Gat.b between them. `o` runs about 14 um on Metal2 from the mirror across the pair to the first inverter.

| Pin | Layer | x (um) | y (um) |
|---|---|---|---|
| VBN | Metal2 | 11.04 | 1.455 to 3.35 |
| A | Metal1 | 20.64 | 2.80 to 3.35 |
| A_N | Metal1 | 21.60 | 2.80 to 3.35 |
| X | Metal1 | 26.40 | 0.55 to 3.21 |

These figures come from `plisk build plk_d2c_1` and the LEF that it writes.

## plk_cmllat_1

The latch is transparent while CK is high, when Q follows D. Its core is the buffer's stage with a latching quad beside the data pair. The data pair (XM1, XM2) and the quad (XM3, XM4) share the loads XR1 and XR2, and the clock pair (XM5, XM6) steers the tail XM7 into one or the other. While CK is high, XM5 feeds the data pair and Q follows D. While CK is low, XM6 feeds the quad, which holds the last state at the full swing.

The clock pair sits between the data pair and the tail, so its gates must sit lower than the library's high level for the tail to keep its drain voltage (architecture, "Headroom"). The cell therefore holds its own clock stage, a copy of plk_cmlbuf_1 (XM8 to XM11, XR3 and XR4) whose loads return to VDD through the common-mode resistor XR5. The stage takes CK and CK_N at the library level, and its outputs `cks` and `cks_n` sit below VDD by the drop across XR5, at about 0.80 VDD high. This takes the place of the low- and high-threshold devices of the source latch (Fig. 2 in Section II.A of "Towards a sub-2.5V, 100-Gb/s Serial Transceiver"), which SG13G2 does not offer, and follows the common-mode resistor of that paper's clock network (Fig. 4). The stage's tail sits behind the buffer's series device XM10, so its current, and with it the drop across XR5, follows the replica's.

| Port | Direction | Function |
|---|---|---|
| D, D_N | in | CML data pair |
| CK, CK_N | in | CML clock pair, transparent while CK is high |
| Q, Q_N | out | CML output pair |
| VBN | in | tail bias from plk_bias_1, for both tails |
| VDD, VSS | supply | |

| Instance | Device | Terminals | w (um) | l (um) | ng | Finger (um) |
|---|---|---|---|---|---|---|
| XR1 | rppd | VDD, Q, body VSS | 0.5 | 3.0 | | |
| XR2 | rppd | VDD, Q_N, body VSS | 0.5 | 3.0 | | |
| XM1 | sg13_lv_nmos | Q_N, D, sd | 7.2 | 0.13 | 8 | 0.9 |
| XM2 | sg13_lv_nmos | Q, D_N, sd | 7.2 | 0.13 | 8 | 0.9 |
| XM3 | sg13_lv_nmos | Q_N, Q, sq | 12.6 | 0.13 | 14 | 0.9 |
| XM4 | sg13_lv_nmos | Q, Q_N, sq | 12.6 | 0.13 | 14 | 0.9 |
| XM5 | sg13_lv_nmos | sd, cks, tail | 7.2 | 0.13 | 8 | 0.9 |
| XM6 | sg13_lv_nmos | sq, cks_n, tail | 10.8 | 0.13 | 12 | 0.9 |
| XM7 | sg13_lv_nmos | tail, VBN, VSS | 19.8 | 0.3 | 22 | 0.9 |
| XR5 | rppd | VDD, cm, body VSS | 0.5 | 1.9 | | |
| XR3 | rppd | cm, cks, body VSS | 0.5 | 3.0 | | |
| XR4 | rppd | cm, cks_n, body VSS | 0.5 | 3.0 | | |
| XM8 | sg13_lv_nmos | cks_n, CK, cs | 8.8 | 0.13 | 10 | 0.88 |
| XM9 | sg13_lv_nmos | cks, CK_N, cs | 10.8 | 0.13 | 12 | 0.9 |
| XM10 | sg13_lv_nmos | cs, VDD, ct | 2.4 | 0.13 | 4 | 0.6 |
| XM11 | sg13_lv_nmos | ct, VBN, VSS | 19.8 | 0.3 | 22 | 0.9 |

Every device has m = 1. The cell carries two unit tails on VBN, so it counts twice against the 16 tails that one plk_bias_1 has been benched with, and it draws about twice the current of a buffer from the rails.

### Sizing

The divider of two latches decides the sizes. With CK and CK_N at the common mode, the two latches form a ring that oscillates only where the quad outweighs the data pair. The two sides of the clock pair are then on together, and the quad's share of the tail grows with the quad-side clock device's width. A wider quad or a larger quad share raises the swing of the ring and slows it, and a smaller one speeds it up until the ring decays. Two things give the quad its larger share here. XM6 is 1.5 times XM5, and the clock stage's CK_N device XM9 is wider than XM8, so that with CK equal to CK_N the stage drives `cks_n` above `cks`. A full clock swing steers the stage completely either way, so the high and low levels of `cks` and `cks_n` do not depend on the two widths.

Each asymmetry has its own cost. A quad-side clock device wider than the data side's lowers the stack on the quad side, so the tail drain rises when the latch enters hold and the tail current with it, and the replica copies only one state. The offset in the clock stage grows with the stage's gain, which is higher at typ, so a large offset latches the ring up at typ. The sizes below are the trials that settled the choice, ngspice runs of a parameterised copy of the schematic with the kit's models and the replica of plk_bias_1, one `plk_cmlbuf_1` input on Q of the second latch (as in `benches/divider.sp`), which are not part of the repository. The tail change is that of the latch's tail in hold against the replica's at slow. The data pair is 7.2 um in every row.

| Clock pair XM5 / XM6 (um) | Clock stage XM8 / XM9 (um) | Quad (um) | XR5 (um) | Latch tail in hold, slow | Ring at slow | Ring at typ |
|---|---|---|---|---|---|---|
| 7.2 / 14.4 | 8.8 / 8.8 | 12.6 | 1.8 | +7.8% | 178.0 mV, 1.02 GHz | 234.3 mV, 1.04 GHz |
| 7.2 / 14.4 | 8.8 / 8.8 | 10.8 | 1.8 | | 162.1 mV, 1.16 GHz | 222.0 mV, 1.18 GHz |
| 7.2 / 10.8 | 8.8 / 8.8 | 12.6 | 1.9 | +4.5% | 122.7 mV, 1.28 GHz | 188.9 mV, 1.35 GHz |
| 7.2 / 10.8 | 8.8 / 8.8 | 14.4 | 1.9 | +4.6% | 137.3 mV, 1.15 GHz | 198.1 mV, 1.22 GHz |
| 7.2 / 10.8 | 8.8 / 10.8 | 12.6 | 1.9 | +4.5% | 168.5 mV, 0.99 GHz | 243.4 mV, 0.91 GHz |
| 7.2 / 10.8 | 8.8 / 12.1 | 12.6 | 1.9 | +4.5% | 188.9 mV, under 0.8 GHz | 273.1 mV, under 0.8 GHz |
| 10.8 / 10.8 | 8.8 / 13.2 | 12.6 | 2.2 | +1.5% | 151.9 mV, 1.03 GHz | 238.8 mV, 0.90 GHz |

The fifth row is the cell. The first row has a faster ring at typ, but its latch tail carries 7.8% more than the replica's in hold at slow, past the 5% of review R3. The last row matches the tails best, but it leaves 2 mV of ring swing above the 150 mV row at slow. "Under 0.8 GHz" means that the trial found fewer than five periods between 20 and 25 ns. Note that a quad of 17.6 um, which the density sweep's quad density gives at this tail current, with equal clock devices of 10.4 um, rang at 80.6 mV at slow in the first trial (with an early clock stage that had no series device), far below the 150 mV row.

The self-oscillation does not reach the 1.5 GHz row in any trial. Its frequency is about the data pair's transconductance over the capacitance at Q, and at the pair's density of 0.02 mA/um that ratio is set by the devices and not by the tail current. A quad narrow enough to ring fast swings too little, and one wide enough to swing holds the ring back. The row stays open in `signoff/pending` with its measured values.

XR5 sets the high level of `cks` and with it the latch's tail drain voltage. At 1.9 um the latch tail with the latch transparent carries 1.3% less than the replica at typ and at slow, and in hold 1.7% (typ) and 4.5% (slow) more (ngspice operating points of the same trials). The replica's `ckh` is 0.811 VDD against `cks` at 0.794 VDD (typ) and 0.805 VDD (slow).

### Layout

The latch holds NMOS devices alone, so it is drawn on the compact frame (architecture, "Row frame"), 68.64 by 3.78 um (143 sites, 259.46 um2). NWell is one piece: the kit's band from the left edge to x = 23.71 um, the kit's band from x = 42.14 um to the right edge, and a strip from y = 3.39 um to the top that holds the NWell tie under VDD and joins the two. The five loads lie in the two bands. The stacked tails and XM10 use the double-height interior between them.

| Region | x (um) | What it holds |
|---|---|---|
| Left NWell band, lower half | 0.15 to 11.67 | XM8 (ten 0.88 um fingers) and XM9 (twelve 0.9 um fingers) on one source column, with the CK and CK_N pins over them |
| Left NWell band, lower half | 12.54 to 23.04 | XM5 and XM6 as one device of twenty 0.9 um fingers on the tail, the four XM5 units spread among the six XM6 units |
| Left NWell band, upper half | 9.01 to 22.10 | XR5 over the clock stage, then XR4 (cks_n) and XR3 (cks) over the clock pair |
| Interior, lower row | 24.02 to 39.28 | eleven units (22 fingers) of XM7 |
| Interior, upper row | 24.02 to 39.28 | eleven units of XM11, mirrored, each standing on the bridge of an XM7 unit |
| Interior, upper row | 39.49 to 41.83 | XM10, gates tied up into the VDD rail, with the VBN pin under it |
| Right NWell band, lower half | 43.20 to 43.68 | D_N and D pins |
| Right NWell band, lower half | 43.92 to 52.38 | XM1 and XM2 as one merged device of sixteen 0.9 um fingers on sd |
| Right NWell band, lower half | 52.59 to 67.17 | XM3 and XM4 as one merged device of twenty-eight 0.9 um fingers on sq |
| Right NWell band, lower half | 67.68 to 68.16 | Q_N and Q pins |
| Right NWell band, upper half | 56.09 to 63.67 | XR1 (Q) and XR2 (Q_N) over the quad |

The halves of the data pair and of the quad alternate unit by unit (architecture, "Devices"). The load heads of XR1 and XR2 stand on the quad, Q on an XM3 bridge and Q_N on the next XM4 gate stub, and their VDD heads face outwards to the rail. Each XM11 unit shares one poly bridge with the XM7 unit under it, so VBN joins both tails on one Metal2 track.

Q and Q_N set the speed of the latch, so their wiring is kept short and apart. Their drain tracks lie at the two ends of the drain columns, 0.67 um apart. The XM3 bridges (Q) drop straight onto the Q drain track, so no Q gate track runs along the quad. The XM4 gates (Q_N) go up to L3, which leaves L2 empty between them and the quad's source track. sq crosses the data pair on the level above L3, which has no vias, so that it stays clear of D_N. The clock pair stands at the left end of the tails and the data pair at the right end, so sd and sq cross the stacked tails, and cs runs about 28 um from the clock stage to XM10.

| y (um) | Metal2 level | Nets |
|---|---|---|
| 0.545 | lower drain track | sd (XM5 drains, carried over XM7 to its riser), Q_N (XM1 and XM3 drains) |
| 0.645 | clock stage drains | cks_n (XM8) |
| 1.055 | upper drain track of the clock stage, clock pair and XM7 | cks (XM9), sq (XM6), tail (XM7) |
| 1.215 | upper drain track of the pair and quad | Q (XM2 and XM4 drains and the XM3 bridges) |
| 1.65 and 1.67 | bridges | CK, CK_N, cks_n (XM6), VBN, D |
| 2.125 | L1, sources | cs, tail (XM5 and XM6), sq (under XM10), sd (pair), sq (quad) |
| 2.535 | L2 | cks (XM5), sq (over the stacked tails), cs (XM10 drains), D_N |
| 2.945 | L3 | cm, ct (XM11 drains, XM10 sources), Q_N (XM4 gates) |
| 3.355 | above L3, no vias | cs from the clock stage to XM10, sq over the data pair |

| Pin | Layer | x (um) | y (um) |
|---|---|---|---|
| CK | Metal1 | 2.88 | 2.45 to 3.38 |
| CK_N | Metal1 | 5.76 | 2.45 to 3.38 |
| VBN | Metal2 | 39.36 | 0.855 to 1.815 |
| D_N | Metal1 | 43.20 | 0.86 to 2.68 |
| D | Metal1 | 43.68 | 0.86 to 1.815 |
| Q_N | Metal1 | 67.68 | 0.40 to 3.09 |
| Q | Metal1 | 68.16 | 1.07 to 2.27 |

Every signal pin is 0.21 um wide, enough for a Via1 and its Metal1 enclosure, and keeps at least 0.5 um free of Metal2 for a router's via. These figures come from `plisk build plk_cmllat_1` and the LEF that it writes. The inner nets `tail`, `sd`, `sq`, `cks` and `cks_n` are labelled in the top cell, so the benches probe them on the extracted netlist.

The wiring that Magic extracts costs the latch much of its speed. The table gives the capacitance of each net in the extracted netlist of `signoff run` (each coupling counted on both of its nets), for the first drawing of the latch and for this one, which moved the Q and Q_N drain tracks apart and shortened the pins.

| Net | First drawing (fF) | This drawing (fF) | Largest parts now |
|---|---|---|---|
| Q | 15.6 | 11.3 | Q_N 3.8, sq 3.6, VSS 1.3, D 1.0 |
| Q_N | 17.8 | 13.4 | sq 3.9, Q 3.8, VSS 3.1, VDD 1.3 |
| sq | 26.1 | 20.6 | Q_N 3.9, Q 3.6, ct 2.3, VBN 2.1 |
| sd | 16.4 | 14.5 | D_N 3.1, tail 2.9, VSS 2.3, D 2.1 |
| tail | 17.0 | 15.7 | cks 3.5, sd 2.9, cks_n 2.7, VBN 2.4 |
| cs | 16.5 | 16.6 | ct 4.6, CK_N 2.0 |
| cks | 10.9 | 10.9 | |
| cks_n | 9.7 | 9.7 | |

In one-off ngspice runs of the divider at slow with the first drawing (not part of the repository), removing every capacitor on Q and Q_N raised the self-oscillation from 0.59 to 0.85 GHz, and removing those on sd, sq, tail, cs, ct and cm raised it to 0.65 GHz. Q and Q_N run over 23 um of merged pair and quad, so most of what is left on them lies along the finger rows. Folding the pair and the quad onto two rows in the double-height interior would halve that run, but two rows with their own bridges do not fit 0.9 um fingers, and rows that share their bridges leave one Metal2 track for the two gate nets of a unit.

## plk_bias_1

The bias cell holds a half-circuit replica of the latch stack and a one-stage amplifier that drives VBN. The replica is the load XR1, the data device XM1 (gate on VDD), the clock device XM2 and the unit tail XM3. The divider XR2, XR3 and XR4 sets `ckh` at 0.81 VDD and `ref` at 0.709 VDD, which is k = 0.29. The amplifier is the pair XM4 (on `rep`) and XM5 (on `ref`) with the mirror XM6 and XM7, fed from XR5. XM8 is a MOS capacitor on VBN.

| Port | Direction | Function |
|---|---|---|
| VBN | out | tail bias |
| VDD, VSS | supply | |

| Instance | Device | Terminals | w (um) | l (um) | ng | Finger (um) |
|---|---|---|---|---|---|---|
| XR1 | rppd | VDD, rep, body VSS | 0.5 | 3.0 | | |
| XM1 | sg13_lv_nmos | rep, VDD, rs | 8.8 | 0.13 | 10 | 0.88 |
| XM2 | sg13_lv_nmos | rs, ckh, rt | 7.2 | 0.13 | 8 | 0.9 |
| XM3 | sg13_lv_nmos | rt, VBN, VSS | 19.8 | 0.3 | 22 | 0.9 |
| XR2 | rppd | VDD, ckh, body VSS | 0.5 | 5.6 | | |
| XR3 | rppd | ckh, ref, body VSS | 0.5 | 2.93 | | |
| XR4 | rppd | ref, VSS, body VSS | 0.5 | 21.80 | | |
| XM4 | sg13_lv_nmos | amp, rep, as | 2.0 | 0.5 | 4 | 0.5 |
| XM5 | sg13_lv_nmos | VBN, ref, as | 2.0 | 0.5 | 4 | 0.5 |
| XR5 | rppd | as, VSS, body VSS | 0.5 | 20.0 | | |
| XM6 | sg13_lv_pmos | amp, amp, VDD (body VDD) | 8.0 | 0.5 | 8 | 1.0 |
| XM7 | sg13_lv_pmos | VBN, amp, VDD (body VDD) | 8.0 | 0.5 | 8 | 1.0 |
| XM8 | sg13_lv_nmos | VSS, VBN, VSS | 14.4 | 2.0 | 16 | 0.9 |

Every device has m = 1. The topology is the planned one, with no added device. The benches read the replica tail drain as `xdut.rt` (or `xbias.rt`), so the layout must label the net `rt` in the top cell to keep the benches working on extracted netlists.

The amplifier settles with `rep` below `ref` by 19 mV at typ and 10 mV at slow, so the product of tail current and load in the replica is 0.307 VDD at typ and 0.299 VDD at slow, not k VDD. This offset is part of every figure below, and k was chosen with it in place.

XM2 copies the data-side clock device XM5 of plk_cmllat_1, and `ckh` copies the high level of the latch's shifted clock `cks`. In an operating point of the schematics with the latch transparent, `cks` sits at 0.793 VDD at typ and 0.805 VDD at slow, and `ckh` at 0.811 VDD and 0.812 VDD. XR2 and XR3 were set so that `ref` stayed where k had been chosen (0.7085 VDD at typ and 0.7105 VDD at slow, as before). The replica's data device XM1 keeps the width of the buffer's pair (8.8 um), not that of the latch's data pair (7.2 um), because the buffers' series devices were sized against this replica. With it, `rt` sits at 0.255 V at typ and 0.174 V at slow. The latch's tail drain sits at 0.239 V and 0.167 V with the latch transparent and at 0.277 V and 0.203 V in hold, so the replica lies between the latch's two states (see plk_cmllat_1).

## Sizing

Every pair with a CML input and every tail is sized at the densities of `kit/densities.toml`, taken at the tail current of the slow corner. A width is rounded up so that the density stays at or below the table's. The pair of `plk_c2d_1`, whose gates swing rail to rail, is sized for the kick of its edges instead (see plk_c2d_1). Every NMOS finger is 0.3 to 0.96 um wide and every PMOS finger at most 1.24 um, on a 10 nm grid, so that the devices fit the row's bands. The pair halves have an even finger count, and the CMOS devices of the converters have one or two fingers.

| Position | Instances | Current, slow (uA) | Density, slow (mA/um) | Density, typ (mA/um) | kit/densities.toml (mA/um) |
|---|---|---|---|---|---|
| Pair | XM1, XM2 of plk_cmlbuf_1 | 174.2 | 0.0198 | 0.0254 | 0.0200 |
| Replica data device | XM1 of plk_bias_1 | 175.5 | 0.0199 | 0.0252 | 0.0200 |
| Tail, L = 0.3 um | XM4 of plk_cmlbuf_1 | 174.2 | 0.0088 | 0.0113 | 0.0100 |
| Tail, L = 0.3 um | XM3 of plk_bias_1, unit tails of the benches | 175.5 | 0.0089 | 0.0112 | 0.0100 |
| Replica clock device | XM2 of plk_bias_1 | 175.5 | 0.024 | 0.031 | 0.0168 (clock) |
| Latch data pair | XM1, XM2 of plk_cmllat_1 (transparent) | 172.8 | 0.024 | 0.030 | 0.0200 |
| Latch quad | XM3, XM4 of plk_cmllat_1 (hold) | 184.9 | 0.0147 | 0.0180 | 0.0100 (quad) |
| Latch clock pair, data side | XM5 of plk_cmllat_1 (transparent) | 172.8 | 0.024 | 0.030 | 0.0168 (clock) |
| Latch clock pair, quad side | XM6 of plk_cmllat_1 (hold) | 184.9 | 0.0171 | 0.0210 | 0.0168 (clock) |

The currents are the `tail_ua` figures of the results below. The tails were sized for the higher current of k = 0.33 and were not narrowed when k fell, so they run below the table's density with more overdrive margin. The replica clock device copies XM5 of the latch. The latch's positions were sized by the divider (see plk_cmllat_1) and not by the table, so its data pair, quad and data-side clock device run above the table's densities. The latch currents are the two `tail_ua` figures of its bench on the schematic.

The width of XM3 in the buffer sets how far the buffer tail current sits from the replica's, because the tail current follows its drain voltage strongly at slow, where the tail drain sits near 0.17 V. At 2.4 um in four fingers the worst tail of the chain is 0.7% (typ) and 1.2% (slow) from the replica. A wider XM3 raises the buffer tails above the replica's.

XM8 is 14.4 um. At 7.2 um the light-load bench at typ swung 12.9% past the final value after the supply step, in the sizing before this one. Note that XM8 must not be dropped from the layout, since the loop's damping depends on it.

### Choice of k

The chain swing must sit inside the cell swing rows (250 to 450 mV) at both corners. It is about 64 mV higher at typ than at slow and moves by about 10 mV per 0.005 of k at both, so k was set where the margins to the two ends are equal. With XR2 at 3.78 um and XR2 + XR3 + XR4 at 30.33 um, the chain10 bench gives the swings below, and XR3 = 4.75 um puts 68.4 mV below the ceiling at typ and 67.8 mV above the floor at slow. The unit tail (222 and 176 uA) and the tail match (1.2% at slow) stay well inside their limits.

| XR3 (um) | k | swing_mv, typ | swing_mv, slow |
|---|---|---|---|
| 4.60 | 0.287 | 376.5 | 312.6 |
| 4.75 | 0.291 | 381.6 | 317.8 |
| 4.90 | 0.296 | 386.8 | 322.9 |

The table was made before the latch was sized, with XR2 at 3.78 um and the first replica clock device. XR2 and XR3 now hold `ckh` at the latch's level (see plk_bias_1), with XR2 + XR3 + XR4 at 30.33 um as before and `ref` unchanged to four digits. k is read from `ref` in an operating point of the bias cell at typ. At typ the chain swing is 10 mV above the product of tail current and load, because the high level of the 1010 pattern overshoots VDD by that much.

### Steering at 250 mV

A pair driven with 250 mV steers 95.9% of its tail at slow, which meets the 95% rule. The density sweep gives 95.87% at the same density now that its steering pair has resistive loads, so the sweep and the buffer agree. With the drains held at the common mode, the sweep had given 95.7% at 0.028 mA/um, where the buffer steered 93.8%.

## Benches

The benches place unit tails of the same size as XM3 of plk_bias_1 (19.8 um, L = 0.3 um, 22 fingers) wherever they copy the replica tail. `tests/test_benches.py` runs the decks' own measurements on stand-in cells from `tests/cases/benches/`. A measurement that cannot be taken prints its name without a number, for example a tail match against a replica that reads zero, or a settling time when VBN never leaves its final band.

The ring figure of `plk_bias_1_light` is taken from the end of the 100 ps supply edge. A window that opens at the step would take the level before the step for the first excursion whenever VBN moves further than it kicks.

### Delay, rate and load

The delay transient of `benches/plk_cmlbuf_1.sp` drives the buffer under test from another `plk_cmlbuf_1`, which takes a 1010 pattern at 1 Gb/s from an ideal CML source (VDD and VDD - 0.3 V). X and X_N of the buffer under test carry two buffer inputs. X follows A, because A drives XM1, whose drain is X_N. Each edge is timed from A crossing the middle of its own swing to X crossing the middle of its own swing, and each middle lies halfway between the high and low that the node has settled to at the end of a bit. `delay_ps` is the larger of `delay_rise_ps` and `delay_fall_ps`, and the locked stretch row `plk_cmlbuf_1_delay_stretch` reads it.

`benches/plk_cmlbuf_1_rate.sp` holds the chain of `chain10` and runs a 1010 pattern through it at 1, 2, 3, 4, 5, 6, 8, 10, 12 and 16 Gb/s in one ngspice session (`alterparam` and `reset`). Each rate simulates 16 bits with a time step of 1/25 bit from the chain's operating point and reads the single-ended swing at the tenth output over the last 6 bits. On the schematic the 16-bit reading lies within 2.4 mV of a 32-bit reading at every rate from 2 to 8 Gb/s and gives the same `rate_gbps` at both corners, and the coarse step reads low by about 6 mV at 1 Gb/s, so it can only lower the rate. The search stops at the first rate below 250 mV, and `rate_gbps` is the rate before it, never a value between two rates. When 1 Gb/s already fails, or 16 Gb/s still passes, the bench prints `rate_gbps` without a number, because the list does not bracket the limit. No measurement in the search can fail, so the bench needs no `may_fail`.

The rate has no bound. `signoff run` simulates only the benches that a row names, and a `[[goal]]` can only read figures of the run, which hold one worst value per row. A goal on `plk_cmlbuf_1_rate.rate_gbps` therefore finds no figure. The rate stands in `signoff/plisk.toml` as the stretch row `plk_cmlbuf_1_rate` without a limit, which `signoff run` simulates at both corners and lists in `values.csv`.

`benches/plk_cmlbuf_1_load.sp` gives the parts of the estimate 0.69 R_L C. R_L (`load_ohm`) is the drop across the load of a buffer held with X low, divided by its tail current. C (`load_ff`) is read at 1 GHz from the imaginary part of the admittance at X of a buffer held at balance, with two buffer inputs on its outputs and a unit current into X and out of X_N. The outputs are driven apart because they move apart in an edge, and the load pairs couple them. A probe of X alone on a buffer held with X low (`load_held_ff`) reads about 60% of it at typ on the schematic, because the load devices with their gates on X are then off, and X_N stands still. `tests/test_benches.py` compares `delay_ps` with 0.69 R_L C on the committed netlists at typ, within 20%, and on a stand-in with an ideal switched tail into R and C, within 1%.

### Latch

`benches/plk_cmllat_1.sp` places four latches, each set up for its own figures.

| Instance | Inputs | Figures |
|---|---|---|
| `xheld` | D from a `plk_cmlbuf_1` driven by an ideal CML source, CK from ideal levels, transparent until 2 ns, supply of its own | `tail_ua`, `supply_ua`, `delay_d_*` |
| `xswing` | D and CK each through `sg13g2_buf_4`, `plk_c2d_1` and four `plk_cmlbuf_1`, from ideal sources with 18.6 ps edges | `swing_mv`, `settled_mv`, `delay_ck_*` |
| `xup`, `xdown` | D and D_N both at VDD - 0.15 V, CK from one `plk_cmlbuf_1` | `regen_start_mv`, `regen_mv` |

Q and Q_N of every latch carry two `plk_cmlbuf_1` inputs.

The VSS pin carries the clock stage's tail XM11 as well as the latch tail XM7. `tail_ua` is therefore read from a unit tail (19.8 um, L = 0.3 um, 22 fingers) on VBN, whose drain a voltage-controlled source holds at `xheld.tail`. It is printed twice, and the tail row judges both values. The first is transparent with D low, at the operating point. The second is in hold with Q low and D high, averaged from 3 to 3.5 ns. In hold the tail drain sits higher and the tail carries more. `supply_ua` is the whole current of the cell in the same two states. `tests/test_benches.py` compares the copy with XM7's own current (`@n.xheld.xm7.nsg13_lv_nmos[ids]`) on the schematic at typ, and the two agree within 0.02%.

The swing latch sees a 1 GHz clock for three periods and D low for one bit. D changes halfway through a low clock phase, so Q falls and rises once, each time on a rising CK. `swing_mv` is the peak to peak of Q from 1.9 to 3.9 ns, one whole period of Q including the kicks of the CK and D edges. `settled_mv` takes Q from 150 to 50 ps before each rising CK that starts an edge of Q.

Each delay is timed from the middle of the input's settled swing to the middle of Q's. Both CK edges are timed on `xswing` from the rising CK that moves Q, so the CK and D edges are those that a chain delivers. D to Q is timed on `xheld` while it is transparent. `delay_ck_ps` and `delay_d_ps` are the larger edge of each.

A behavioural source of 20 mV across Q and Q_N holds `xup` apart while it is transparent with balanced D (-20 mV on `xdown`). The source is switched out by the difference of the clock pair's gates, `cks` and `cks_n`, over about 20 mV of that difference, so it lets go as the gates cross. `regen_start_mv` is read at that crossing, and the row `plk_cmllat_1_regen_start` holds it between 19 and 21 mV. `regen_mv` is Q of `xup` less Q of `xdown`, each 10 ns after its own crossing. Both latches reach their held swing well within that time, so the row shows whether a latch keeps a 20 mV state, not how fast it regenerates.

The largest time step is 10 ps. Every source stops by 3.1 ns, so the steps grow while the regenerating latches hold. The deck with a 2 ps step gave figures within 1 mV and 0.4 ps of these at both corners on the schematic (a one-off run, not part of the repository).

### Headroom

`benches/headroom.sp` places four `plk_cmllat_1` on one VBN, transparent with D high and with D low, and in hold with Q high and with Q low. The hold states are reached in a 2 ns transient, with D turned against Q after the clock falls, because an operating point of a latch in hold may settle in either state. Every voltage is read from the nets at the end of the transient, so the bench runs on extracted netlists as long as the layout keeps the nets `sd`, `sq`, `tail`, `cks`, `cks_n`, `cs` and `ct`.

| Figure | Devices | States | Drain-source voltage |
|---|---|---|---|
| `data_pair_vds_mv` | XM1, XM2 | transparent | Q or Q_N less `sd` |
| `quad_vds_mv` | XM3, XM4 | hold | Q or Q_N less `sq` |
| `clock_pair_vds_mv` | XM5, XM6 | transparent for XM5, hold for XM6 | `sd` or `sq` less `tail` |
| `tail_vds_mv` | XM7 | all | `tail` |
| `stage_pair_vds_mv` | XM8, XM9 | all | `cks_n` or `cks` less `cs` |
| `series_vds_mv` | XM10 | all | `cs` less `ct` |
| `stage_tail_vds_mv` | XM11 | all | `ct` |

Each figure is the least over its devices and states. A data-pair or quad device in the phase where its pair is off carries no current and has almost no drain-source voltage, so that phase is left out.

Every tail is compared with the replica tail of `plk_bias_1`, read from a unit tail whose drain follows `xbias.rt`, as in `chain10`. XM7 and XM11 are read from copies held at `tail` and `ct` in each state. `plk_cmlbuf_1` (A high), `plk_c2d_1` and `plk_d2c_1` (A high and low) are read at their VSS pins. The bench prints each signed deviation in percent, and the largest of each cell as `latch_tail_match_pct` (XM7 and XM11 together), `buffer_tail_match_pct`, `c2d_tail_match_pct` and `d2c_tail_match_pct`. The rows `headroom_*_tail_match` hold each to 5% (design review, R3). The least drain-source voltages are stretch rows without a limit, because no bound is stated for them.

### Divider

`benches/divider.sp` builds a static divider by two from two `plk_cmllat_1`. Latch 1 takes D and D_N from Q_N and Q of latch 2 and is clocked by CK and CK_N. Latch 2 takes D and D_N from Q and Q_N of latch 1, with its clock pins swapped. Q and Q_N of latch 2 carry one `plk_cmlbuf_1` input, the divider's output buffer, and one `plk_bias_1` feeds VBN. CK and CK_N come from a `plk_cmlbuf_1` driven by an ideal CML source.

The deck first runs the self-oscillation. Both source outputs sit at VDD, so the clock buffer holds CK and CK_N at its common mode at every corner. The operating point is balanced, so a pulse of 100 uA for 100 ps into Q of latch 1 starts the ring. The run lasts 25.25 ns with a 5 ps step. The deck then clocks the divider at 1, 2, 3, 4, 5, 6, 8, 10 and 12 GHz with levels of VDD and VDD - 0.3 V and edges of a tenth of a period. Each clock runs 16 input periods at 25 points a period, and the deck stops after the first clock at which Q swings less than 250 mV over the last eight periods. Every run writes Q and Q_N of latch 2 (and CK, CK_N for the clocked runs) with `wrdata`, and `benches/divider.py` reads them after the deck.

| Figure | Meaning |
|---|---|
| `sof_swing_mv` | single-ended peak to peak at Q from 20 ns to the end of the self-oscillation run |
| `sof_least_swing_mv` | the smallest peak to peak at Q of any whole period in that window |
| `sof_ghz` | frequency at Q from the rising zero crossings of Q - Q_N over whole periods in that window |
| `sof_fft_ghz` | frequency of the largest peak of a discrete Fourier transform of Q - Q_N over the same window |
| `fmax_swing_Fghz_mv` | single-ended peak to peak at Q over the last 8 input periods at F GHz |
| `fmax_ratio_Fghz` | the period of Q over the input period at F GHz, from its rising zero crossings |
| `fmax_ghz` | the highest input clock before the first clock that fails |

A frequency is printed only when every whole period of the window swings at least 150 mV at Q. Otherwise `sof_ghz` and `sof_fft_ghz` are printed with no number, because the zero crossings of a decaying ring still read a frequency. A clock passes when, over its last 8 input periods, the clock at the latches runs within 2% of its rate, Q - Q_N crosses zero once in every input period (each interval within 10% of the period, with none missing at either end of the window) and Q swings at least 250 mV. The search goes upward and stops at the first clock that fails. `fmax_ghz` has no number when 1 GHz already fails or 12 GHz still passes. The script exits non-zero, and prints no figure, for a missing, empty or garbled file, a header that the deck does not write, a run that ends early, or fewer than two whole periods in the window while Q swings 150 mV.

`tests/test_divider.py` runs `divider.py` on the waveforms in `tests/cases/divider/`, which `generate.py` writes. The cases hold a steady ring against its Fourier transform, decaying, fading and growing rings, rings at 148 and 152 mV, Q at 240 and 260 mV, Q toggling at the input rate and at a quarter of it, the first failure before and after a clock that passes, and files that are missing, empty, garbled or cut short, each of which must fail. The test also runs both decks end to end on stand-in cells. The stand-in ring is compared with 1 / (2 pi R C), and the swing at 1 GHz with the tail current times the load.

## Results

The figures below are from the schematic netlists, with the sizes above. Each was made with the command below, from the repository root and with `PDK=ihp-sg13g2`, where BENCH and CORNER are the first column and the corner of the figure.

```
plisk build plk_bias_1 --netlist-only
plisk build plk_cmlbuf_1 --netlist-only
signoff sim signoff/plisk.toml BENCH --schematic --corner CORNER
```

| Bench | Figure | typ | slow | Target |
|---|---|---|---|---|
| plk_bias_1 | tail_ua | 221.8 | 175.5 | 150 to 280 |
| plk_bias_1 | settle_ns | 16.2 | 27.5 | at most 200 |
| plk_cmlbuf_1 | tail_ua | 223.3 | 174.2 | 150 to 280 |
| chain10 | swing_mv | 381.6 | 317.8 | at least 250, and 250 to 450 for the swing rows |
| chain10 | tail_match_pct | 0.68 | 1.18 | at most 5 |
| plk_bias_1_light | settle_ns | 10.5 | 13.8 | |
| plk_bias_1_light | overshoot_pct | 0.07 | 0 | no ringing |
| plk_bias_1_light | change_mv | -1.15 | 0.02 | |
| plk_bias_1_light | kick_mv | 0.39 | 0.94 | |
| plk_bias_1_light | ring_pct | 0.87 | 0 | no ringing |
| plk_cmlbuf_1_gain | gm_rl | 1.83 | 1.52 | at least 1.4 at slow |
| plk_cmlbuf_1_gain | steering_pct | 99.8 | 99.1 | |
| plk_cmlbuf_1_gain | steering_250mv_pct | 96.4 | 95.9 | at least 95 at slow |
| plk_cmlbuf_1 | delay_rise_ps | 46.2 | 49.2 | |
| plk_cmlbuf_1 | delay_fall_ps | 42.3 | 48.0 | |
| plk_cmlbuf_1 | delay_ps | 46.2 | 49.2 | stretch row, at most 20 |
| plk_cmlbuf_1_rate | rate_gbps | 6 | 5 | |
| plk_cmlbuf_1_load | load_ohm | 1645 | 1810 | |
| plk_cmlbuf_1_load | load_ff | 40.8 | 36.2 | |
| plk_cmlbuf_1_load | hand_delay_ps | 46.3 | 45.2 | |

The pair's gain `gm_rl` is read as the differential voltage gain of the balanced pair with its inputs 2 mV apart, because a device's own gm cannot be probed in an extracted netlist. It includes the devices' output conductance, so it reads lower than gm times the load.

The light-load bench holds one unit tail on VBN with no wire. After power-up VBN rises without ringing at both corners. A 20 mV step down on VDD kicks VBN through the mirror within the supply edge, and the loop returns it to within 1.2 mV of its old value.

### After extraction

`signoff run signoff/plisk.toml` simulates every row of the specification and of the library's own rows in `signoff/plisk.toml` on the netlists that Magic extracts from the layouts, with wire resistance and capacitance. The figures below are from that run on the compact `plk_cmlbuf_1` of this commit (in `build/signoff/plisk/spec/values.csv`, the two delay edges in `build/signoff/plisk/spec/plk_cmlbuf_1/CORNER/run.log`). The load figures are from `signoff sim signoff/plisk.toml plk_cmlbuf_1_load --corner CORNER`, which simulates the extracted netlists, because no row names that bench.

| Row | Figure | typ | slow | Limit |
|---|---|---|---|---|
| plk_bias_1_tail | plk_bias_1.tail_ua | 221.7 | 175.3 | 150 to 280 |
| plk_bias_1_settle | plk_bias_1.settle_ns | 16.2 | 27.9 | at most 200 |
| plk_cmlbuf_1_tail | plk_cmlbuf_1.tail_ua | 222.1 | 173.2 | 150 to 280 |
| plk_cmlbuf_1_delay_stretch | plk_cmlbuf_1.delay_ps | 66.6 | 74.2 | stretch, at most 20 |
| | plk_cmlbuf_1.delay_fall_ps | 63.5 | 73.5 | |
| plk_cmlbuf_1_rate | plk_cmlbuf_1_rate.rate_gbps | 5 | 3 | stretch, no limit |
| chain10_swing | chain10.swing_mv | 379.2 | 316.2 | at least 250 |
| chain10_tail_match | chain10.tail_match_pct | 0.20 | 1.82 | at most 5 |
| plk_cmlbuf_1_gain | plk_cmlbuf_1_gain.gm_rl | 1.80 | 1.51 | at least 1.4 |
| plk_cmlbuf_1_steering | plk_cmlbuf_1_gain.steering_250mv_pct | 96.4 | 95.9 | at least 95 |
| plk_bias_1_light_settle | plk_bias_1_light.settle_ns | 10.3 | 13.9 | at most 200 |
| plk_bias_1_light_overshoot | plk_bias_1_light.overshoot_pct | 0.34 | 0.00 | at most 5 |
| plk_bias_1_light_ring | plk_bias_1_light.ring_pct | 3.4 | 0.0 | at most 5 |
| | plk_cmlbuf_1_load.load_ohm | 1659 | 1825 | |
| | plk_cmlbuf_1_load.load_ff | 57.5 | 53.7 | |
| | plk_cmlbuf_1_load.hand_delay_ps | 65.8 | 67.7 | |

The rising edge is the slower one, so `delay_ps` is the rise delay at both corners. The hand estimate 0.69 R_L C lies 1% below the bench at typ and 9% below it at slow. The library's own rows are the chain, tail match, gain, steering and light-load rows, and the rate row. The locked rows for the swing of `plk_cmlbuf_1` and for the chain need `plk_c2d_1` at the head of their chains and stay in `signoff/pending` until it is drawn.

At the tenth buffer of the rate bench the swing falls below 250 mV between the listed rates as follows, on the compact layout.

| Netlist | Corner | Last rate that holds (Gb/s) | Its swing (mV) | First rate that fails (Gb/s) | Its swing (mV) |
|---|---|---|---|---|---|
| schematic | typ | 6 | 315.2 | 8 | 247.2 |
| schematic | slow | 5 | 263.9 | 6 | 229.2 |
| extracted | typ | 5 | 259.3 | 6 | 217.0 |
| extracted | slow | 3 | 267.5 | 4 | 216.2 |

### Conversion cells and the chains from plk_c2d_1

The locked swing rows read the single-ended peak to peak, so they include the kick of each edge past the settled levels. The benches print the settled swing beside it as `settled_mv`, taken just before each edge. In `benches/plk_c2d_1.sp`, A of the converter is driven by `sg13g2_buf_4` from an ideal 1010 source at 1 Gb/s with 18.6 ps edges (20 to 80%), the smallest slew of the kit's Liberty grid, and X and X_N each carry two buffer inputs. The swing row of `plk_cmlbuf_1` and the chain row take their input from the same converter through four and ten buffers. `benches/plk_d2c_1.sp` takes a 1 GHz clock through `plk_c2d_1` and four buffers. Its duty cycle is read at 50% of VDD by `benches/duty.py` with X on four `sg13g2_dfrbp_1` clock pins, and its delay from the middle of A to 50% of X with X on two clock pins, from a `plk_cmlbuf_1` driver. Its tail is read in both input states, and the row judges both.

The schematic figures are from `signoff sim signoff/plisk.toml BENCH --schematic --corner CORNER` and the extracted ones from `signoff run signoff/plisk.toml` (`values.csv`, the other figures in `build/signoff/plisk/spec/BENCH/CORNER/run.log` and `post.log`), both on the commit that closed issue 9.

| Bench | Figure | typ, sch | typ, ext | slow, sch | slow, ext | Row limit |
|---|---|---|---|---|---|---|
| plk_c2d_1 | swing_mv (peak to peak) | 435.2 | 413.4 | 376.7 | 358.6 | 250 to 450 |
| plk_c2d_1 | settled_mv | 374.2 | 375.8 | 324.2 | 325.3 | |
| plk_c2d_1 | tail_ua | 224.7 | 223.5 | 176.3 | 175.3 | 150 to 280 |
| plk_c2d_1 | delay_rise_ps | 78.4 | 99.3 | 85.8 | 118.4 | |
| plk_c2d_1 | delay_fall_ps | 76.9 | 95.8 | 112.0 | 140.1 | |
| plk_cmlbuf_1 | swing_mv (peak to peak) | 383.0 | 379.9 | 319.1 | 317.1 | 250 to 450 |
| plk_cmlbuf_1 | settled_mv | 364.1 | 338.2 | 301.5 | 263.5 | |
| chain | swing_mv (peak to peak) | 382.1 | 379.3 | 318.1 | 315.2 | at least 250 |
| chain | settled_mv | 365.2 | 336.5 | 302.1 | 261.9 | |
| plk_d2c_1 | tail_ua, A high | 236.7 | 235.4 | 192.4 | 191.5 | 150 to 280 |
| plk_d2c_1 | tail_ua, A low | 221.3 | 220.1 | 171.8 | 170.6 | 150 to 280 |
| plk_d2c_1 | duty_pct | 51.6 | 51.8 | 48.0 | 46.8 | 40 to 60 |
| plk_d2c_1 | duty_average_pct | 51.3 | 51.5 | 47.7 | 46.4 | |
| plk_d2c_1 | delay_rise_ps | 123.1 | 148.5 | 193.7 | 239.2 | |
| plk_d2c_1 | delay_fall_ps | 136.5 | 160.5 | 181.4 | 209.3 | |
| plk_d2c_1 | average_ua, 1 GHz into two clock pins | 249.0 | 247.6 | 204.2 | 204.3 | |

`duty_average_pct` is the second measurement of the duty cycle, the average of X over the same whole periods divided by VDD. It lies within 0.4 points of `duty_pct` at both corners. The two agree exactly only where the rising and falling edges of X have the same shape.

After extraction the settled swing of the buffers falls by 26 to 29 mV at typ and 38 to 40 mV at slow, while the peak to peak stays within 4 mV of the schematic. The cause has not been traced yet. At slow the settled swing at the tenth buffer is 262 mV, 12 mV above the chain row's floor, so a row that read the settled swing would have little margin there.

### The latch, the divider and the replica after the latch

The latch changed the replica (its clock device and `ckh`) and the bias bench, whose unit tails now sit at the latch's tail drain in hold. The tables above were made before that change, on the commits named with them. The rows below were made again on the commit that closed the latch's issue, on the schematic with `signoff sim signoff/plisk.toml BENCH --schematic --corner CORNER` and extracted with `signoff run signoff/plisk.toml` (`build/signoff/plisk/spec/values.csv`, the other figures in `spec/BENCH/CORNER/run.log` and `post.log`).

| Bench | Figure | typ, sch | typ, ext | slow, sch | slow, ext | Row limit |
|---|---|---|---|---|---|---|
| plk_bias_1 | tail_ua (drains at the latch's tail in hold) | 224.8 | 223.5 | 183.1 | 181.7 | 150 to 280 |
| plk_bias_1 | settle_ns | 15.6 | 15.6 | 25.9 | 26.3 | at most 200 |
| chain10 | swing_mv | 384.0 | 381.4 | 318.4 | 316.7 | at least 250 |
| chain10 | tail_match_pct | 1.30 | 0.79 | 1.02 | 1.70 | at most 5 |
| plk_cmllat_1 | swing_mv (peak to peak) | 416.8 | 402.6 | 361.2 | 337.6 | 250 to 450 |
| plk_cmllat_1 | settled_mv | 377.7 | 376.6 | 331.8 | 321.5 | |
| plk_cmllat_1 | tail_ua, transparent / hold | 217.6 / 226.5 | 216.1 / 225.6 | 172.8 / 184.9 | 171.0 / 183.6 | 150 to 280 |
| plk_cmllat_1 | supply_ua, transparent / hold | 440.6 / 452.4 | 436.4 / 449.9 | 345.7 / 360.9 | 341.6 / 358.1 | |
| plk_cmllat_1 | regen_mv | 374.0 | 375.7 | 331.9 | 333.2 | at least 250 |
| plk_cmllat_1 | regen_start_mv | 19.91, 19.98 | 19.98, 19.98 | 19.99, 19.99 | 19.99, 19.99 | 19 to 21 |
| plk_cmllat_1 | delay_ck_rise_ps / fall | 128.9 / 137.9 | 190.7 / 206.6 | 138.8 / 169.7 | 209.0 / 260.1 | |
| plk_cmllat_1 | delay_d_rise_ps / fall | 83.7 / 65.8 | 119.9 / 96.0 | 88.6 / 77.7 | 131.4 / 116.5 | |
| headroom | data_pair_vds_mv | 366.3 | 368.9 | 386.7 | 389.2 | |
| headroom | quad_vds_mv | 305.7 | 305.8 | 327.8 | 328.1 | |
| headroom | clock_pair_vds_mv | 244.0 | 246.3 | 215.6 | 217.1 | |
| headroom | tail_vds_mv | 231.4 | 223.2 | 164.3 | 158.9 | |
| headroom | stage_pair_vds_mv | 110.6 | 103.0 | 161.1 | 153.3 | |
| headroom | series_vds_mv | 196.4 | 198.6 | 209.9 | 211.7 | |
| headroom | stage_tail_vds_mv | 262.0 | 255.9 | 164.4 | 161.1 | |
| headroom | latch_tail_match_pct | 1.93 | 2.53 | 4.26 | 3.62 | at most 5 |
| headroom | buffer_tail_match_pct | 1.28 | 0.76 | 0.69 | 1.16 | at most 5 |
| headroom | c2d_tail_match_pct | 1.88 | 1.38 | 0.52 | 0.19 | at most 5 |
| headroom | d2c_tail_match_pct | 7.40 | 6.81 | 9.89 | 9.44 | at most 5 |
| divider | sof_ghz | 0.912 | 0.607 | 0.985 | 0.629 | at least 1.5 (stretch 4) |
| divider | sof_fft_ghz | 0.912 | 0.607 | 0.985 | 0.629 | |
| divider | sof_swing_mv | 243.8 | 243.5 | 168.9 | 168.1 | at least 150 |
| divider | fmax_ghz | 4 | 2 | 3 | 2 | stretch, at least 8 |
| divider | Q swing at a 2 GHz clock (mV) | 395.5 | 357.0 | 331.0 | 250.2 | |
| divider | Q swing at a 3 GHz clock (mV) | 363.8 | 203.5 | 269.4 | 173.0 | |

The least drain-source voltage of the stack lies across the tail at slow (158.9 mV extracted), and across the clock stage's pair at typ (103.0 mV), where the low level of `cks` sits near `cs`. The clock pair keeps 217 mV at slow.

The divider misses the 1.5 GHz row at both corners, and the extracted ring is a third slower than the schematic's, mostly through the wiring on Q and Q_N (see plk_cmllat_1). At slow the extracted divider divides a 2 GHz clock with 0.25 mV to spare over 250 mV, so that figure may move with any change to the layout. The tail of `plk_d2c_1` with A high runs 7 to 10% above the replica's, past the 5% of review R3, while with A low it lies within 2%. Its pair pulls `o` towards its source only with A low, so its tail drain moves with the input state, and a series device would cut the A-low tail (see plk_d2c_1). The latch's tail lies 3.6% from the replica's at slow, extracted, in hold. Both open rows stand in `signoff/pending`.

### Compact frame against the full frame

The full-frame figures are for the layout of `plk_cmlbuf_1` as it first landed (commit 927404d), 69 sites wide with its devices in the lower half of the row. They were made on a checkout of that commit with the benches of this commit copied in, with `signoff sim signoff/plisk.toml BENCH --corner CORNER` (extracted netlists). The compact figures are from the run above. The schematic does not change, so the schematic figures of the two layouts are the same.

| Figure | Schematic, typ | Full, typ | Compact, typ | Schematic, slow | Full, slow | Compact, slow |
|---|---|---|---|---|---|---|
| Width (um) | | 33.12 | 22.08 | | 33.12 | 22.08 |
| Area (um2) | | 125.19 | 83.46 | | 125.19 | 83.46 |
| delay_rise_ps | 46.2 | 73.2 | 66.6 | 49.2 | 81.5 | 74.2 |
| delay_fall_ps | 42.3 | 65.7 | 63.5 | 48.0 | 76.8 | 73.5 |
| rate_gbps | 6 | 4 | 5 | 5 | 3 | 3 |
| Rate swing at the last rate that holds (mV) | 315.2 | 281.1 | 259.3 | 263.9 | 250.7 | 267.5 |
| chain10 swing_mv | 381.6 | 376.6 | 379.2 | 317.8 | 315.3 | 316.2 |
| load_ff | 40.8 | 63.3 | 57.5 | 36.2 | 59.6 | 53.7 |
| tail_ua | 223.3 | 222.1 | 222.1 | 174.2 | 173.1 | 173.2 |

The compact frame takes a third less area and 6.6 ps (typ) and 7.3 ps (slow) off the delay, because the X track no longer runs past the tail to a pin at the far end of the cell, and C at X falls by 5.8 fF. The layout still adds 20 ps at typ and 25 ps at slow to the schematic. `signoff run`'s extracted netlist puts about 5 fF of wiring on each of X, X_N, A and A_N, mostly where the drain tracks and the A, source and A_N tracks run side by side along the ten-unit pair. Of the 16.7 fF that the layout adds to C at X, 7.1 fF comes from the cell's own outputs and 9.7 fF from the inputs of its two loads (ngspice runs of the load bench's probe with schematic loads on the extracted cell and the reverse, which are not part of the repository). At slow the full frame held 3 Gb/s by 0.7 mV and the compact one holds it by 17.5 mV.

## Kit cells beside plisk

`benches/sg13g2_buf_4.sp` measures the kit's `sg13g2_buf_4` as the delay bench of `plk_cmlbuf_1` measures the CML buffer. Two copies of the cell are placed, one loaded by four `sg13g2_buf_4` inputs and one by two, which is the load of the CML bench. Each copy is driven by its own `sg13g2_buf_4` from an ideal 1010 source at 1 Gb/s, whose edges take 18.6 ps from 20 to 80% (the smallest slew of the kit's Liberty grid). Each copy has a supply source of its own, so its current excludes its driver and its loads.

| Figure | Meaning |
|---|---|
| `width_um`, `area_um2` | width in the kit's LEF, and that width times 3.78 um |
| `fo4_rise_ps`, `fo4_fall_ps` | delay from A to X at 50% of VDD for a rising and a falling edge, four inputs |
| `fo4_delay_ps`, `fo4_mean_ps` | the larger and the mean of the two |
| `fo2_rise_ps` to `fo2_mean_ps` | the same with two inputs |
| `fo4_static_a0_na`, `fo4_static_a1_na` | static supply current with A low and with A high, four inputs |
| `fo2_static_a0_na`, `fo2_static_a1_na` | the same with two inputs |
| `fo4_average_ua`, `fo2_average_ua` | average supply current over two periods of the 1010 pattern |

The deck instantiates the kit cell by name and holds no netlist of it. With `--schematic`, `signoff` supplies the cell from the kit's `sg13g2_stdcell.spice`. Otherwise it extracts the cell from the kit's GDS with Magic, and the deck simulates the same netlist that `signoff extract signoff/plisk.toml sg13g2_buf_4` writes to `build/extracted/`. The area is printed by `benches/lef_area.py`, which the bench runs after the deck. A figure that the bench cannot take (a measure that finds no edge, a LEF that is missing or does not parse) is printed with no number, never as zero. `tests/test_comparison.py` runs the deck on stand-in cells from `tests/cases/benches/`.

The `sg13g2_buf_4_*` rows in `signoff/plisk.toml` are stretch rows with no limit. They gate nothing, and they make `signoff run` measure the kit cell after extraction at both corners, with the figures in `build/signoff/plisk/spec/values.csv`.

### Results

Each figure was made with the commands below, from the repository root and with `PDK=ihp-sg13g2`, where CORNER is `typ` or `slow`.

```
signoff sim signoff/plisk.toml sg13g2_buf_4 --schematic --corner CORNER
signoff sim signoff/plisk.toml sg13g2_buf_4 --corner CORNER
```

The extracted columns agree with the `sg13g2_buf_4_*` rows that `signoff run signoff/plisk.toml` wrote to `values.csv` on the same netlists.

| Figure | typ, schematic | typ, extracted | slow, schematic | slow, extracted |
|---|---|---|---|---|
| width_um | 3.84 | 3.84 | 3.84 | 3.84 |
| area_um2 | 14.52 | 14.52 | 14.52 | 14.52 |
| fo4_rise_ps | 76.0 | 74.4 | 119.9 | 120.1 |
| fo4_fall_ps | 64.8 | 63.3 | 99.6 | 99.7 |
| fo4_delay_ps | 76.0 | 74.4 | 119.9 | 120.1 |
| fo4_mean_ps | 70.4 | 68.9 | 109.8 | 109.9 |
| fo2_rise_ps | 69.3 | 68.7 | 109.9 | 111.5 |
| fo2_fall_ps | 59.3 | 58.4 | 91.3 | 92.2 |
| fo2_delay_ps | 69.3 | 68.7 | 109.9 | 111.5 |
| fo2_mean_ps | 64.3 | 63.6 | 100.6 | 101.8 |
| fo4_static_a0_na | 0.31 | 0.30 | 1.89 | 1.88 |
| fo4_static_a1_na | 0.29 | 0.28 | 1.16 | 1.16 |
| fo2_static_a0_na | 0.31 | 0.30 | 1.89 | 1.88 |
| fo2_static_a1_na | 0.25 | 0.24 | 1.16 | 1.15 |
| fo4_average_ua | 24.1 | 23.5 | 20.7 | 20.7 |
| fo2_average_ua | 18.4 | 18.3 | 15.9 | 16.1 |

With A high, the static current includes the gate leakage of the loads, which the cell supplies through X. That is why four inputs draw more than two.

At typ the extracted cell is faster than its schematic. The kit's MOS models add an allowance for layout capacitance to every device unless it is given `pre_layout=0`, which every device of the extracted netlist carries. The kit's Liberty, interpolated at 18.6 ps and four inputs, gives 82 ps rise and 72 ps fall at typ and 124.5 ps and 106 ps at slow. These are 5 to 7 ps above the schematic figures of this bench.

### The kit's latch and divider

`benches/sg13g2_dlhq_1.sp` measures the kit's latch with CMOS drive. Every timed input comes from a `sg13g2_buf_4` fed by an ideal source with 18.6 ps edges. Q carries two `sg13g2_buf_4` inputs, and each latch under test has a supply of its own.

| Figure | Set-up |
|---|---|
| `delay_gate_rise_ps`, `delay_gate_fall_ps`, `delay_gate_ps` | GATE at 1 GHz, with D changing halfway through a low phase every other period so that Q moves on rising GATE edges, timed at 50% of VDD |
| `delay_d_rise_ps`, `delay_d_fall_ps`, `delay_d_ps` | GATE tied high, D a 1010 pattern at 1 Gb/s |
| `average_ua` | the GATE to Q latch, averaged over two periods of Q (3.75 to 7.75 ns) |
| `clock_average_ua` | the same clock with D held low |
| `static_g1_d1_na` to `static_g0_q0_na` | operating point with GATE high and D high or low, and with GATE low and Q high or low, Q unloaded |
| `width_um`, `area_um2` | `benches/lef_area.py` on the kit's LEF |

The hold states are set for the operating point with `.ic` on the storage node that is low (`qint_b` for Q high, `qint` for Q low), because a hold state reached in a transient takes longer than 100 ns to settle to its leakage. Each hold state is checked at the end of the transient and printed without a number if the latch left it. At slow the four static currents lie within 1.5% of the leakage that the kit's slow Liberty gives for the same states. At typ they lie 7 to 17% below the typical Liberty's values.

`benches/sg13g2_dlhq_1_divider.sp` builds the same divider from two `sg13g2_dlhq_1`. One `sg13g2_inv_1` inverts Q of latch 2 into D of latch 1, and a second `sg13g2_inv_1` drives the gate of latch 2 with the inverted clock. Q of latch 2 carries one `sg13g2_buf_4` input, the kit counterpart of the `plk_cmlbuf_1` input on the CML divider. The clock comes from a `sg13g2_buf_4` driven by an ideal source between 0 and VDD. For the self-oscillation run both clock nets are tied to VDD/2 through 0.1 ohm, the source sits at VDD/2, and the run lasts 40.25 ns so that the window from 20 ns holds at least two whole periods at slow. `divider.py --cmos` measures it at half of VDD and asks for a swing of 80% of VDD in place of 150 and 250 mV. With both gates at VDD/2, the kit divider rings at full swing like a three-stage ring oscillator. The `sg13g2_dlhq_1_*` rows in `signoff/plisk.toml` carry no limit and gate nothing.

The kit's latch and divider were measured with the commands below, where BENCH is `sg13g2_dlhq_1` or `sg13g2_dlhq_1_divider`. The extracted columns agree with the rows that `signoff run signoff/plisk.toml` wrote to `values.csv`.

```
signoff sim signoff/plisk.toml BENCH --schematic --corner CORNER
signoff sim signoff/plisk.toml BENCH --corner CORNER
```

| Bench | Figure | typ, sch | typ, ext | slow, sch | slow, ext |
|---|---|---|---|---|---|
| sg13g2_dlhq_1 | area_um2 | 30.84 | 30.84 | 30.84 | 30.84 |
| sg13g2_dlhq_1 | delay_gate_rise_ps / fall | 166.5 / 167.9 | 178.1 / 188.3 | 262.6 / 268.0 | 286.0 / 305.4 |
| sg13g2_dlhq_1 | delay_d_rise_ps / fall | 185.2 / 158.9 | 191.3 / 165.9 | 291.2 / 251.7 | 306.1 / 267.2 |
| sg13g2_dlhq_1 | average_ua, 1 GHz clock, Q toggling | 31.2 | 36.6 | 27.5 | 32.8 |
| sg13g2_dlhq_1 | clock_average_ua, D held low | 12.4 | 16.2 | 10.9 | 14.5 |
| sg13g2_dlhq_1 | static current, four states (nA) | 0.25 to 0.31 | 0.24 to 0.31 | 1.27 to 1.95 | 1.27 to 1.94 |
| sg13g2_dlhq_1_divider | sof_ghz, gates at VDD/2 | 0.875 | 0.855 | 0.498 | 0.480 |
| sg13g2_dlhq_1_divider | sof_swing_mv | 1278 | 1264 | 1149 | 1137 |
| sg13g2_dlhq_1_divider | fmax_ghz | 2 | 2 | 1 | 1 |

Above its highest clock the kit divider divides by 3, and the CML divider falls back to a ring near its self-oscillation.

### Reading across

| Cell | Area (um2) | Delay, larger edge, typ sch / ext (ps) | Delay, larger edge, slow sch / ext (ps) | Supply current, typ sch / ext (uA) | Supply current, slow sch / ext (uA) |
|---|---|---|---|---|---|
| sg13g2_buf_4, into two sg13g2_buf_4 inputs, 1 Gb/s | 14.52 | 69.3 / 68.7 | 109.9 / 111.5 | 18.4 / 18.3 | 15.9 / 16.1 |
| plk_cmlbuf_1, full frame, into two plk_cmlbuf_1 inputs | 125.19 | 46.2 / 73.2 | 49.2 / 81.5 | 223.3 / 222.1 | 174.2 / 173.1 |
| plk_cmlbuf_1, compact frame, into two plk_cmlbuf_1 inputs | 83.46 | 46.2 / 66.6 | 49.2 / 74.2 | 223.3 / 222.1 | 174.2 / 173.2 |
| plk_c2d_1, A from sg13g2_buf_4, into two plk_cmlbuf_1 inputs | 87.09 | 78.4 / 99.3 | 112.0 / 140.1 | 224.7 / 223.5 | 176.3 / 175.3 |
| sg13g2_buf_4, into two sg13g2_dfrbp_1 clock pins, 1 GHz | 14.52 | 67.6 / 67.3 | 107.5 / 109.4 | 34.8 / 34.6 | 30.1 / 30.5 |
| plk_d2c_1, A from plk_cmlbuf_1, into two sg13g2_dfrbp_1 clock pins, 1 GHz | 103.42 | 136.5 / 160.5 | 193.7 / 239.2 | 249.0 / 247.6 | 204.2 / 204.3 |
| sg13g2_dlhq_1, GATE to Q, Q on two sg13g2_buf_4 inputs, 1 GHz clock | 30.84 | 167.9 / 188.3 | 268.0 / 305.4 | 31.2 / 36.6 | 27.5 / 32.8 |
| plk_cmllat_1, CK to Q, Q on two plk_cmlbuf_1 inputs | 259.46 | 137.9 / 206.6 | 169.7 / 260.1 | 452.4 / 449.9 | 360.9 / 358.1 |
| sg13g2_dlhq_1, D to Q | 30.84 | 185.2 / 191.3 | 291.2 / 306.1 | | |
| plk_cmllat_1, D to Q | 259.46 | 83.7 / 119.9 | 88.6 / 131.4 | | |

The current of `sg13g2_buf_4` is its average at 1 Gb/s, and that of `plk_cmlbuf_1` is its tail current, which does not depend on the data rate. After extraction the compact CML buffer is 5.7 times the area of the kit buffer, 3% faster at typ and 33% faster at slow, and it draws 12 times its 1 Gb/s current at typ and 11 times at slow. The CML delay is nearly flat over the corners, because the swing and so R_L C track the supply through the replica bias, while the kit buffer slows by 62% at slow.

The current of `plk_c2d_1` is its tail current. That of `plk_d2c_1` and of `sg13g2_buf_4` into the flops is the average supply current with a 1 GHz clock, and the tail of `plk_d2c_1` is most of it. `plk_c2d_1` is the kit buffer's function with a CML output. It takes 6.0 times the area of `sg13g2_buf_4`, is 45% slower at typ and 26% slower at slow, and draws 12 times the current at typ. `plk_d2c_1` in place of `sg13g2_buf_4` in front of two flop clock pins takes 7.1 times the area, is 2.4 times slower at typ and 2.2 times at slow, and draws 7 times the current at 1 GHz. Its delay is that of the mirror node `o`, which swings about 1 V on the tail current alone.

The current of `plk_cmllat_1` is the whole supply current of the cell in hold (its two tails), which does not depend on the clock. That of `sg13g2_dlhq_1` is its average with a 1 GHz clock and Q toggling. After extraction the CML latch takes 8.4 times the area of `sg13g2_dlhq_1` and draws 12 times its current at typ and 11 times at slow. From the clock it is 10% slower at typ and 15% faster at slow, and from D it is 37% and 57% faster. Most of the CML latch's delay from the clock is its layout's: on the schematic it is 1.2 times (typ) and 1.6 times (slow) faster from the clock than the kit latch's schematic. The CML delays are timed between the middles of the settled CML swings, and the kit's at 50% of VDD.

| Divider | Area (um2) | Highest clock, typ sch / ext (GHz) | Highest clock, slow sch / ext (GHz) | Supply current, typ / slow, ext (uA) |
|---|---|---|---|---|
| two sg13g2_dlhq_1 and two sg13g2_inv_1 | 72.58 | 2 / 2 | 1 / 1 | |
| two plk_cmllat_1 | 518.92 | 4 / 2 | 3 / 2 | 900 / 716 |

The CML divider's current is twice the latch's supply current in hold, extracted, and it does not depend on the clock. The kit divider's current was not measured. The listed clocks are 1, 2, 3, 4, 5, 6, 8, 10 and 12 GHz, so each figure is the last listed clock that divides. At slow both dividers divide 1 GHz after extraction, and only the CML one divides 2 GHz, with 0.25 mV to spare.

The comparison of `sg13g2_mux2_1` is not built yet and stands in `signoff/pending`.
