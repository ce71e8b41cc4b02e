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
| XM1 | sg13_lv_nmos | X_N, A, src | 4.8 | 0.13 | 4 | 1 |
| XM2 | sg13_lv_nmos | X, A_N, src | 4.8 | 0.13 | 4 | 1 |
| XM3 | sg13_lv_nmos | src, VDD, tail | 2.4 | 0.13 | 2 | 1 |
| XM4 | sg13_lv_nmos | tail, VBN, VSS | 4.8 | 0.3 | 4 | 1 |

XM1 and XM2 are drawn as one merged device with eight fingers of 1.2 um, interleaved on a shared source. A first count of the lower band gives about 16 sites (10 gates at L = 0.13 um and 4 at L = 0.3 um), which is more than the 14 sites aimed at. XM3 and XM4 can share their `tail` diffusion, because that node needs no contact.

## plk_bias_1

The bias cell holds a half-circuit replica of the latch stack and a one-stage amplifier that drives VBN. The replica is the load XR1, the data device XM1 (gate on VDD), the clock device XM2 and the unit tail XM3. The divider XR2, XR3 and XR4 sets `ckh` at 0.87 VDD and `ref` at 0.67 VDD, so the loop holds the product of tail current and load at k VDD with k = 0.33. The amplifier is the pair XM4 (on `rep`) and XM5 (on `ref`) with the mirror XM6 and XM7, fed from XR5. XM8 is a MOS capacitor on VBN.

| Port | Direction | Function |
|---|---|---|
| VBN | out | tail bias |
| VDD, VSS | supply | |

| Instance | Device | Terminals | w (um) | l (um) | ng | m |
|---|---|---|---|---|---|---|
| XR1 | rppd | VDD, rep, body VSS | 0.5 | 3.0 | | 1 |
| XM1 | sg13_lv_nmos | rep, VDD, rs | 4.8 | 0.13 | 4 | 1 |
| XM2 | sg13_lv_nmos | rs, ckh, rt | 4.8 | 0.13 | 4 | 1 |
| XM3 | sg13_lv_nmos | rt, VBN, VSS | 4.8 | 0.3 | 4 | 1 |
| XR2 | rppd | VDD, ckh, body VSS | 0.5 | 3.78 | | 1 |
| XR3 | rppd | ckh, ref, body VSS | 0.5 | 5.96 | | 1 |
| XR4 | rppd | ref, VSS, body VSS | 0.5 | 20.59 | | 1 |
| XM4 | sg13_lv_nmos | amp, rep, as | 2.0 | 0.5 | 2 | 1 |
| XM5 | sg13_lv_nmos | VBN, ref, as | 2.0 | 0.5 | 2 | 1 |
| XR5 | rppd | as, VSS, body VSS | 0.5 | 20.0 | | 1 |
| XM6 | sg13_lv_pmos | amp, amp, VDD (body VDD) | 8.0 | 0.5 | 4 | 1 |
| XM7 | sg13_lv_pmos | VBN, amp, VDD (body VDD) | 8.0 | 0.5 | 4 | 1 |
| XM8 | sg13_lv_nmos | VSS, VBN, VSS | 7.2 | 2.0 | 6 | 1 |

The topology is the planned one, with no added device. The benches read the replica tail drain as `xdut.rt` (or `xbias.rt`), so the layout must label the net `rt` in the top cell to keep the benches working on extracted netlists.

The latch is not drawn yet. The replica data and clock devices are therefore sized like the buffer pair, and `ckh` stands for the high level of the latch's shifted clock. The latch must deliver that level (0.87 VDD) or the divider must be retuned to the latch's own level.

## Sizing

The pair was sized for gain first. `benches/plk_cmlbuf_1_gain.sp` gives gm R_L = 1.44 at slow and 1.79 at typ for one half of a balanced pair. A pair driven with 0.3 VDD steers 97.5% of its tail at slow and 99.0% at typ. At 250 mV it steers 91.7% at slow, but the chain settles above 300 mV, so no stage of a chain runs at that input.

| Position | Tail density, slow (mA/um) | Tail density, typ (mA/um) | kit/densities.toml (mA/um) |
|---|---|---|---|
| Pair (XM1, XM2) | 0.039 | 0.050 | 0.028 |
| Replica clock device (XM2 of plk_bias_1) | 0.039 | 0.050 | 0.012 |
| Tail (XM4, XM3 of plk_bias_1), L = 0.3 um | 0.039 | 0.050 | 0.017 |

The densities are tail current per um of width of one device, as in `kit/densities.toml`. The pairs run at a higher density than that table gives and still pass the chain bench with margin at slow. Wider pairs added about 15 mV of chain swing at slow in the sizing runs, at the cost of four more fingers. The clock device and tail of the table would need three times the width, which belongs to the latch and is left to its sizing.

The width of XM3 in the buffer sets how far the buffer tail current sits from the replica's. In the chain bench at slow, a width of 2.0 um left the buffer tails 9% short and 3.0 um left them 6% over, and 2.4 um was chosen. The tail current follows its drain voltage strongly at slow, because the tail drain sits near 0.16 V there. The amplifier leaves `rep` about 13 mV above `ref` at slow, because its gain is limited, and the chosen k includes that offset.

## Results

The figures below are from the schematic netlists. The rows for plk_bias_1 and plk_cmlbuf_1 were run with `signoff sim signoff/plisk.toml BENCH --schematic --corner CORNER`. The chain, light-load and gain benches are not registered and were run with the same decks, with the corner's model libraries, temperature and `vdd` prepended.

| Bench | Figure | typ | slow | Limit |
|---|---|---|---|---|
| plk_bias_1 | tail_ua | 238.7 | 186.1 | 150 to 280 |
| plk_bias_1 | settle_ns | 14.4 | 31.0 | at most 200 |
| plk_cmlbuf_1 | tail_ua | 239.9 | 183.0 | 150 to 280 |
| chain10 | swing_mv | 402.8 | 314.6 | at least 250 |
| chain10 | tail_match_pct | 0.46 | 3.08 | at most 5 at slow |
| plk_bias_1_light | settle_ns | 10.3 | 17.1 | |
| plk_bias_1_light | overshoot_pct | 0.06 | 0 | |
| plk_bias_1_light | ring_pct | 1.2 | 0 | |
| plk_cmlbuf_1_gain | gm_rl | 1.79 | 1.44 | at least 1.4 at slow |
| plk_cmlbuf_1_gain | steering_pct | 99.0 | 97.5 | at least 95 at slow |

The light-load bench holds one unit tail on VBN with no wire. After power-up VBN rises without ringing at both corners. A 20 mV step down on VDD moves VBN by -0.4 mV at typ and +9.3 mV at slow, and the only swing past the final value is 1.2% of the first excursion at typ. With XM8 shrunk to 1 um by 1 um the same bench overshot by 18.5% at typ and 9.9% at slow on power-up, so XM8 must not be dropped from the layout.
