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

Every device has m = 1. XM1 and XM2 are drawn as one merged device with twenty fingers of 0.88 um, interleaved in pairs of fingers on a shared source. The lower band therefore holds 24 gates at L = 0.13 um and 22 at L = 0.3 um. XM3 and XM4 can share their `tail` diffusion, because that node needs no contact.

## plk_bias_1

The bias cell holds a half-circuit replica of the latch stack and a one-stage amplifier that drives VBN. The replica is the load XR1, the data device XM1 (gate on VDD), the clock device XM2 and the unit tail XM3. The divider XR2, XR3 and XR4 sets `ckh` at 0.87 VDD and `ref` at 0.709 VDD, which is k = 0.29. The amplifier is the pair XM4 (on `rep`) and XM5 (on `ref`) with the mirror XM6 and XM7, fed from XR5. XM8 is a MOS capacitor on VBN.

| Port | Direction | Function |
|---|---|---|
| VBN | out | tail bias |
| VDD, VSS | supply | |

| Instance | Device | Terminals | w (um) | l (um) | ng | Finger (um) |
|---|---|---|---|---|---|---|
| XR1 | rppd | VDD, rep, body VSS | 0.5 | 3.0 | | |
| XM1 | sg13_lv_nmos | rep, VDD, rs | 8.8 | 0.13 | 10 | 0.88 |
| XM2 | sg13_lv_nmos | rs, ckh, rt | 4.8 | 0.13 | 6 | 0.8 |
| XM3 | sg13_lv_nmos | rt, VBN, VSS | 19.8 | 0.3 | 22 | 0.9 |
| XR2 | rppd | VDD, ckh, body VSS | 0.5 | 3.78 | | |
| XR3 | rppd | ckh, ref, body VSS | 0.5 | 4.75 | | |
| XR4 | rppd | ref, VSS, body VSS | 0.5 | 21.80 | | |
| XM4 | sg13_lv_nmos | amp, rep, as | 2.0 | 0.5 | 4 | 0.5 |
| XM5 | sg13_lv_nmos | VBN, ref, as | 2.0 | 0.5 | 4 | 0.5 |
| XR5 | rppd | as, VSS, body VSS | 0.5 | 20.0 | | |
| XM6 | sg13_lv_pmos | amp, amp, VDD (body VDD) | 8.0 | 0.5 | 8 | 1.0 |
| XM7 | sg13_lv_pmos | VBN, amp, VDD (body VDD) | 8.0 | 0.5 | 8 | 1.0 |
| XM8 | sg13_lv_nmos | VSS, VBN, VSS | 14.4 | 2.0 | 16 | 0.9 |

Every device has m = 1. The topology is the planned one, with no added device. The benches read the replica tail drain as `xdut.rt` (or `xbias.rt`), so the layout must label the net `rt` in the top cell to keep the benches working on extracted netlists.

The amplifier settles with `rep` below `ref` by 19 mV at typ and 10 mV at slow, so the product of tail current and load in the replica is 0.307 VDD at typ and 0.299 VDD at slow, not k VDD. This offset is part of every figure below, and k was chosen with it in place.

The latch is not drawn yet. XM2 copies the latch's clock device, so it keeps its first width (4.8 um) until the latch is sized, and `ckh` stands for the high level of the latch's shifted clock. The latch must deliver that level (0.87 VDD) or the divider must be retuned to the latch's own level.

## Sizing

Every pair and tail is sized at the densities of `kit/densities.toml`, taken at the tail current of the slow corner. A width is rounded up so that the density stays at or below the table's. Every NMOS finger is 0.3 to 0.96 um wide and every PMOS finger at most 1.0 um, on a 10 nm grid, so that the devices fit the row's bands. The pair halves have an even finger count.

| Position | Instances | Current, slow (uA) | Density, slow (mA/um) | Density, typ (mA/um) | kit/densities.toml (mA/um) |
|---|---|---|---|---|---|
| Pair | XM1, XM2 of plk_cmlbuf_1 | 174.2 | 0.0198 | 0.0254 | 0.0200 |
| Replica data device | XM1 of plk_bias_1 | 175.5 | 0.0199 | 0.0252 | 0.0200 |
| Tail, L = 0.3 um | XM4 of plk_cmlbuf_1 | 174.2 | 0.0088 | 0.0113 | 0.0100 |
| Tail, L = 0.3 um | XM3 of plk_bias_1, unit tails of the benches | 175.5 | 0.0089 | 0.0112 | 0.0100 |
| Replica clock device | XM2 of plk_bias_1 | 175.5 | 0.037 | 0.046 | 0.0168 (clock) |

The currents are the `tail_ua` figures of the results below. The tails were sized for the higher current of k = 0.33 and were not narrowed when k fell, so they run below the table's density with more overdrive margin. The replica clock device runs at 2.2 times the clock density of the table. It is left at its first width because it must copy the latch's clock device, which is not sized yet.

The width of XM3 in the buffer sets how far the buffer tail current sits from the replica's, because the tail current follows its drain voltage strongly at slow, where the tail drain sits near 0.17 V. At 2.4 um in four fingers the worst tail of the chain is 0.7% (typ) and 1.2% (slow) from the replica. A wider XM3 raises the buffer tails above the replica's.

XM8 is 14.4 um. At 7.2 um the light-load bench at typ swung 12.9% past the final value after the supply step, in the sizing before this one. Note that XM8 must not be dropped from the layout, since the loop's damping depends on it.

### Choice of k

The chain swing must sit inside the cell swing rows (250 to 450 mV) at both corners. It is about 64 mV higher at typ than at slow and moves by about 10 mV per 0.005 of k at both, so k was set where the margins to the two ends are equal. With XR2 at 3.78 um and XR2 + XR3 + XR4 at 30.33 um, the chain10 bench gives the swings below, and XR3 = 4.75 um puts 68.4 mV below the ceiling at typ and 67.8 mV above the floor at slow. The unit tail (222 and 176 uA) and the tail match (1.2% at slow) stay well inside their limits.

| XR3 (um) | k | swing_mv, typ | swing_mv, slow |
|---|---|---|---|
| 4.60 | 0.287 | 376.5 | 312.6 |
| 4.75 | 0.291 | 381.6 | 317.8 |
| 4.90 | 0.296 | 386.8 | 322.9 |

k is read from `ref` in an operating point of the bias cell at typ. At typ the chain swing is 10 mV above the product of tail current and load, because the high level of the 1010 pattern overshoots VDD by that much.

### Steering at 250 mV

A pair driven with 250 mV steers 95.9% of its tail at slow, which meets the 95% rule. The density sweep gives 95.87% at the same density now that its steering pair has resistive loads, so the sweep and the buffer agree. With the drains held at the common mode, the sweep had given 95.7% at 0.028 mA/um, where the buffer steered 93.8%.

## Benches

The benches place unit tails of the same size as XM3 of plk_bias_1 (19.8 um, L = 0.3 um, 22 fingers) wherever they copy the replica tail. `tests/test_benches.py` runs the decks' own measurements on stand-in cells from `tests/cases/benches/`. A measurement that cannot be taken prints its name without a number, for example a tail match against a replica that reads zero, or a settling time when VBN never leaves its final band.

The ring figure of `plk_bias_1_light` is taken from the end of the 100 ps supply edge. A window that opens at the step would take the level before the step for the first excursion whenever VBN moves further than it kicks.

### Delay, rate and load

The delay transient of `benches/plk_cmlbuf_1.sp` drives the buffer under test from another `plk_cmlbuf_1`, which takes a 1010 pattern at 1 Gb/s from an ideal CML source (VDD and VDD - 0.3 V). X and X_N of the buffer under test carry two buffer inputs. X follows A, because A drives XM1, whose drain is X_N. Each edge is timed from A crossing the middle of its own swing to X crossing the middle of its own swing, and each middle lies halfway between the high and low that the node has settled to at the end of a bit. `delay_ps` is the larger of `delay_rise_ps` and `delay_fall_ps`, and the locked stretch row `plk_cmlbuf_1_delay_stretch` reads it.

`benches/plk_cmlbuf_1_rate.sp` holds the chain of `chain10` and runs a 1010 pattern through it at 1, 2, 3, 4, 5, 6, 8, 10, 12 and 16 Gb/s in one ngspice session (`alterparam` and `reset`). Each rate simulates 32 bits with a time step of 1/25 bit and reads the single-ended swing at the tenth output over the last 8 bits. The search stops at the first rate below 250 mV, and `rate_gbps` is the rate before it, never a value between two rates. When 1 Gb/s already fails, or 16 Gb/s still passes, the bench prints `rate_gbps` without a number, because the list does not bracket the limit. No measurement in the search can fail, so the bench needs no `may_fail`.

The rate has no bound. `signoff run` simulates only the benches that a row names, and a `[[goal]]` can only read figures of the run, which hold one worst value per row. A goal on `plk_cmlbuf_1_rate.rate_gbps` therefore finds no figure. The rate stands in `signoff/plisk.toml` as the stretch row `plk_cmlbuf_1_rate` without a limit, which `signoff run` simulates at both corners and lists in `values.csv`.

`benches/plk_cmlbuf_1_load.sp` gives the parts of the estimate 0.69 R_L C. R_L (`load_ohm`) is the drop across the load of a buffer held with X low, divided by its tail current. C (`load_ff`) is read at 1 GHz from the imaginary part of the admittance at X of a buffer held at balance, with two buffer inputs on its outputs and a unit current into X and out of X_N. The outputs are driven apart because they move apart in an edge, and the load pairs couple them. A probe of X alone on a buffer held with X low (`load_held_ff`) reads about 60% of it at typ on the schematic, because the load devices with their gates on X are then off, and X_N stands still. `tests/test_benches.py` compares `delay_ps` with 0.69 R_L C on the committed netlists at typ, within 20%, and on a stand-in with an ideal switched tail into R and C, within 1%.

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

The pair's gain `gm_rl` is read as the differential voltage gain of the balanced pair with its inputs 2 mV apart, because a device's own gm cannot be probed in an extracted netlist. It includes the devices' output conductance, so it reads lower than gm times the load.

The light-load bench holds one unit tail on VBN with no wire. After power-up VBN rises without ringing at both corners. A 20 mV step down on VDD kicks VBN through the mirror within the supply edge, and the loop returns it to within 1.2 mV of its old value.

### After extraction

`signoff run signoff/plisk.toml` simulates every row of the specification and of the library's own rows in `signoff/plisk.toml` on the netlists that Magic extracts from the layouts, with wire resistance and capacitance. The figures below are from that run on this commit's layouts (in `build/signoff/plisk/spec/values.csv`).

| Row | Figure | typ | slow | Limit |
|---|---|---|---|---|
| plk_bias_1_tail | plk_bias_1.tail_ua | 221.7 | 175.3 | 150 to 280 |
| plk_bias_1_settle | plk_bias_1.settle_ns | 16.2 | 27.9 | at most 200 |
| plk_cmlbuf_1_tail | plk_cmlbuf_1.tail_ua | 222.1 | 173.1 | 150 to 280 |
| chain10_swing | chain10.swing_mv | 376.6 | 315.3 | at least 250 |
| chain10_tail_match | chain10.tail_match_pct | 0.18 | 1.90 | at most 5 |
| plk_cmlbuf_1_gain | plk_cmlbuf_1_gain.gm_rl | 1.83 | 1.53 | at least 1.4 |
| plk_cmlbuf_1_steering | plk_cmlbuf_1_gain.steering_250mv_pct | 96.4 | 95.9 | at least 95 |
| plk_bias_1_light_settle | plk_bias_1_light.settle_ns | 10.3 | 13.9 | at most 200 |
| plk_bias_1_light_overshoot | plk_bias_1_light.overshoot_pct | 0.34 | 0.00 | at most 5 |
| plk_bias_1_light_ring | plk_bias_1_light.ring_pct | 3.4 | 0.0 | at most 5 |

The last seven rows are the library's own. The locked rows for the swing of `plk_cmlbuf_1` and for the chain need `plk_c2d_1` at the head of their chains and stay in `signoff/pending` until it is drawn.

### Delay and rate, layout as landed (69 sites, 33.12 um)

These figures are for the layout of `plk_cmlbuf_1` as it first landed, 69 sites (33.12 um) wide, with its devices in the lower half of the row. The schematic figures were made with the first set of commands below, and the extracted ones with the second, from the repository root after `make` and with `PDK=ihp-sg13g2`.

```
signoff sim signoff/plisk.toml BENCH --schematic --corner CORNER
```

```
signoff run signoff/plisk.toml
signoff sim signoff/plisk.toml plk_cmlbuf_1_load --corner CORNER
```

The extracted delay, rate and chain swing are from `signoff run`, with `delay_ps` and `rate_gbps` in `build/signoff/plisk/spec/values.csv` and the two edges in `build/signoff/plisk/spec/plk_cmlbuf_1/CORNER/run.log`. No row names the load bench, so `signoff run` does not simulate it, and its extracted figures are from `signoff sim` without `--schematic`, which simulates the extracted netlists.

| Bench | Figure | typ, schematic | typ, extracted | slow, schematic | slow, extracted |
|---|---|---|---|---|---|
| plk_cmlbuf_1 | delay_rise_ps | 46.2 | 73.2 | 49.2 | 81.5 |
| plk_cmlbuf_1 | delay_fall_ps | 42.3 | 65.7 | 48.0 | 76.8 |
| plk_cmlbuf_1 | delay_ps | 46.2 | 73.2 | 49.2 | 81.5 |
| plk_cmlbuf_1_rate | rate_gbps | 6 | 4 | 5 | 3 |
| chain10 | swing_mv | 381.6 | 376.6 | 317.8 | 315.3 |
| plk_cmlbuf_1_load | load_ohm | 1645 | 1659 | 1810 | 1826 |
| plk_cmlbuf_1_load | load_ff | 40.8 | 63.3 | 36.2 | 59.6 |
| plk_cmlbuf_1_load | load_held_ff | 23.6 | 42.6 | 23.2 | 42.7 |
| plk_cmlbuf_1_load | hand_delay_ps | 46.3 | 72.5 | 45.2 | 75.1 |

The rising edge is the slower one at both corners, so `delay_ps` is `delay_rise_ps` throughout. The layout adds 27 ps at typ and 32 ps at slow, and the hand estimate 0.69 R_L C follows it, because the extracted wiring and diffusion add about 23 fF to X. The estimate is within 1% of the bench at typ and 8% below it at slow.

The swing at the tenth buffer falls below 250 mV between the listed rates as follows.

| Netlist | Corner | Last rate that holds | Its swing (mV) | First rate that fails | Its swing (mV) |
|---|---|---|---|---|---|
| schematic | typ | 6 | 316.3 | 8 | 248.7 |
| schematic | slow | 5 | 264.5 | 6 | 230.0 |
| extracted | typ | 4 | 282.2 | 5 | 228.2 |
| extracted | slow | 3 | 251.7 | 4 | 191.7 |

Note that the extracted figure at slow holds by only 1.7 mV, so a small change to the layout can move it by a whole step of the list.

The wall times of each run are given below, because the rate bench is the longest run of `signoff run` and sets its length. They were taken on 8 cores shared with other jobs. The schematic and extracted load times are the wall times of `signoff sim`. The other extracted times run from the start of each run's deck to the end of its log in `build/signoff/plisk/spec/BENCH/CORNER/`.

| Bench | typ, schematic (s) | typ, extracted (s) | slow, schematic (s) | slow, extracted (s) |
|---|---|---|---|---|
| plk_cmlbuf_1 | 6.5 | 85 | 6.0 | 92 |
| plk_cmlbuf_1_rate | 32 | 605 | 25 | 347 |
| chain10 | 14 | 374 | 13 | 294 |
| plk_cmlbuf_1_load | 2.9 | 12.6 | 3.2 | 12.6 |

The whole `signoff run` took 636 s, of which the spec check took 631 s. The rate bench simulates one rate more than the limit that it finds, so its time grows with that limit. At about 120 s a rate at typ after extraction, a layout that holds every rate up to 16 Gb/s would take about 20 minutes at typ.
