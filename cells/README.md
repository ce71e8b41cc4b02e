# Cells

Each cell has its own folder with the xschem schematic (`CELL.sch`) and symbol (`CELL.sym`). You netlist a cell with `plisk build CELL --netlist-only`, which writes `build/netlist/CELL.spice` as a `.subckt` in the port order of the symbol. The layout is drawn from that netlist, so the instance and net names below are the ones the layout must carry.

## plk_cmlbuf_1

The buffer is a resistively loaded pair (XM1, XM2) on a tail (XM4) biased from VBN. XM3 is an always-on series device between the pair source (`src`) and the tail drain (`tail`). Its gate is on VDD and it runs in the linear region, so it drops the tail drain to about the replica tail drain voltage (`rt` in plk_bias_1) and every tail in the library sees the same drain voltage.

| Port | Direction | Function |
|---|---|---|
| A, A_N | in | CML input pair |
| X, X_N | out | CML output pair |
| VBN | in | tail bias from plk_bias_1 |
| VDD, VSS | supply | |

| Instance | Device | Terminals | w (um) | l (um) | ng | m |
|---|---|---|---|---|---|---|
| XR1 | rppd | VDD, X, body VSS | 0.5 | 3.0 | | 1 |
| XR2 | rppd | VDD, X_N, body VSS | 0.5 | 3.0 | | 1 |
| XM1 | sg13_lv_nmos | X_N, A, src | 7.02 | 0.13 | 6 | 1 |
| XM2 | sg13_lv_nmos | X, A_N, src | 7.02 | 0.13 | 6 | 1 |
| XM3 | sg13_lv_nmos | src, VDD, tail | 2.4 | 0.13 | 2 | 1 |
| XM4 | sg13_lv_nmos | tail, VBN, VSS | 19.8 | 0.3 | 18 | 1 |

XM1 and XM2 are drawn as one merged device with twelve fingers of 1.17 um, interleaved in pairs of fingers on a shared source. XM4 has eighteen fingers of 1.1 um. The lower band therefore holds 14 gates at L = 0.13 um and 18 at L = 0.3 um, more than twice as many as in the first sizing. XM3 and XM4 can share their `tail` diffusion, because that node needs no contact.

## plk_bias_1

The bias cell holds a half-circuit replica of the latch stack and a one-stage amplifier that drives VBN. The replica is the load XR1, the data device XM1 (gate on VDD), the clock device XM2 and the unit tail XM3. The divider XR2, XR3 and XR4 sets `ckh` at 0.87 VDD and `ref` at 0.67 VDD, so the loop holds the product of tail current and load at k VDD with k = 0.33. The amplifier is the pair XM4 (on `rep`) and XM5 (on `ref`) with the mirror XM6 and XM7, fed from XR5. XM8 is a MOS capacitor on VBN.

| Port | Direction | Function |
|---|---|---|
| VBN | out | tail bias |
| VDD, VSS | supply | |

| Instance | Device | Terminals | w (um) | l (um) | ng | m |
|---|---|---|---|---|---|---|
| XR1 | rppd | VDD, rep, body VSS | 0.5 | 3.0 | | 1 |
| XM1 | sg13_lv_nmos | rep, VDD, rs | 7.02 | 0.13 | 6 | 1 |
| XM2 | sg13_lv_nmos | rs, ckh, rt | 4.8 | 0.13 | 4 | 1 |
| XM3 | sg13_lv_nmos | rt, VBN, VSS | 19.8 | 0.3 | 18 | 1 |
| XR2 | rppd | VDD, ckh, body VSS | 0.5 | 3.78 | | 1 |
| XR3 | rppd | ckh, ref, body VSS | 0.5 | 5.96 | | 1 |
| XR4 | rppd | ref, VSS, body VSS | 0.5 | 20.59 | | 1 |
| XM4 | sg13_lv_nmos | amp, rep, as | 2.0 | 0.5 | 2 | 1 |
| XM5 | sg13_lv_nmos | VBN, ref, as | 2.0 | 0.5 | 2 | 1 |
| XR5 | rppd | as, VSS, body VSS | 0.5 | 20.0 | | 1 |
| XM6 | sg13_lv_pmos | amp, amp, VDD (body VDD) | 8.0 | 0.5 | 4 | 1 |
| XM7 | sg13_lv_pmos | VBN, amp, VDD (body VDD) | 8.0 | 0.5 | 4 | 1 |
| XM8 | sg13_lv_nmos | VSS, VBN, VSS | 14.4 | 2.0 | 12 | 1 |

The topology is the planned one, with no added device. The benches read the replica tail drain as `xdut.rt` (or `xbias.rt`), so the layout must label the net `rt` in the top cell to keep the benches working on extracted netlists.

The latch is not drawn yet. XM2 copies the latch's clock device, so it keeps its first size (4.8 um, four fingers) until the latch is sized, and `ckh` stands for the high level of the latch's shifted clock. The latch must deliver that level (0.87 VDD) or the divider must be retuned to the latch's own level.

## Sizing

Every pair and tail is sized at the densities of `kit/densities.toml`, taken at the tail current of the slow corner. A width is rounded up so that the density stays at or below the table's, with fingers of 0.3 to 1.2 um on a 10 nm grid and an even finger count for the pair halves.

| Position | Instances | Current, slow (uA) | Density, slow (mA/um) | Density, typ (mA/um) | kit/densities.toml (mA/um) |
|---|---|---|---|---|---|
| Pair | XM1, XM2 of plk_cmlbuf_1 | 195.8 | 0.0279 | 0.0354 | 0.0283 |
| Replica data device | XM1 of plk_bias_1 | 197.6 | 0.0281 | 0.0352 | 0.0283 |
| Tail, L = 0.3 um | XM4 of plk_cmlbuf_1 | 195.8 | 0.0099 | 0.0126 | 0.0100 |
| Tail, L = 0.3 um | XM3 of plk_bias_1, unit tails of the benches | 197.6 | 0.0100 | 0.0125 | 0.0100 |
| Replica clock device | XM2 of plk_bias_1 | 197.6 | 0.041 | 0.052 | 0.0119 (clock) |

The currents are the `tail_ua` figures of the results below. The replica clock device runs at 3.5 times the clock density of the table. It is left at its first size because it must copy the latch's clock device, which is not sized yet.

The width of XM3 in the buffer sets how far the buffer tail current sits from the replica's. In the chain bench at slow, 2.4 um left the worst tail 1.7% from the replica, 2.8 um 2.9% and 3.2 um 5.5%. A width of 2.6 um centred the tails better (1.2% at slow, 1.5% at typ), but it raised the buffer tail to 199.9 uA at slow, which puts the pair above the table's density, so 2.4 um was kept. The tail current follows its drain voltage strongly at slow, because the tail drain sits near 0.16 V there.

XM8 was doubled to 14.4 um. With the wider tails the loop has more gain, and at 7.2 um the light-load bench at typ swung 12.9% past the final value after the supply step. At 14.4 um that swing is 1.4%, and 28.8 um removed it at the cost of 5 ns more settling at slow.

### Steering at 250 mV

The pair does not meet 95% steering at 250 mV at the slow corner in the bench (93.8%), although the sweep gives 95.7% at the same density. The sweep holds both drains of its steering pair at VDD - swing/2. In the buffer the off half's drain sits near VDD, and at L = 0.13 um that higher drain voltage lets the off half carry more of the tail. A pair driven with 0.3 VDD steers 98.4% at slow, and the chain settles at 359 mV at slow, so no stage of a chain runs at 250 mV. The density rule was not changed to close the gap.

## Benches

The benches place unit tails of the same size as XM3 of plk_bias_1 (19.8 um, L = 0.3 um, 18 fingers) wherever they copy the replica tail. `tests/test_benches.py` runs the decks' own measurements on stand-in cells from `tests/cases/benches/`. A measurement that cannot be taken prints its name without a number, for example a tail match against a replica that reads zero, or a settling time when VBN never leaves its final band.

The ring figure of `plk_bias_1_light` is taken from the end of the 100 ps supply edge. A window that opens at the step would take the level before the step for the first excursion whenever VBN moves further than it kicks.

## Results

The figures below are from the schematic netlists, with the sizes above. Each was made with the command below, from the repository root and with `PDK=ihp-sg13g2`, where BENCH and CORNER are the first column and the corner of the figure.

```
plisk build plk_bias_1 --netlist-only
plisk build plk_cmlbuf_1 --netlist-only
signoff sim signoff/plisk.toml BENCH --schematic --corner CORNER
```

| Bench | Figure | typ | slow | Target |
|---|---|---|---|---|
| plk_bias_1 | tail_ua | 247.3 | 197.6 | 150 to 280 |
| plk_bias_1 | settle_ns | 16.9 | 29.2 | at most 200 |
| plk_cmlbuf_1 | tail_ua | 248.8 | 195.8 | 150 to 280 |
| chain10 | swing_mv | 425.6 | 359.4 | at least 250 |
| chain10 | tail_match_pct | 0.61 | 1.69 | at most 5 |
| plk_bias_1_light | settle_ns | 10.5 | 14.1 | |
| plk_bias_1_light | overshoot_pct | 0.10 | 0 | no ringing |
| plk_bias_1_light | change_mv | -0.87 | 0.83 | |
| plk_bias_1_light | kick_mv | 0.12 | 1.77 | |
| plk_bias_1_light | ring_pct | 1.4 | 0 | no ringing |
| plk_cmlbuf_1_gain | gm_rl | 2.09 | 1.73 | at least 1.4 at slow |
| plk_cmlbuf_1_gain | steering_pct | 99.6 | 98.4 | |
| plk_cmlbuf_1_gain | steering_250mv_pct | 94.3 | 93.8 | at least 95 at slow, not met |

The light-load bench holds one unit tail on VBN with no wire. After power-up VBN rises without ringing at both corners. A 20 mV step down on VDD kicks VBN through the mirror within the supply edge, and the loop returns it to within a millivolt of its old value. Note that XM8 must not be dropped from the layout, since the loop's damping depends on it.
