# Using plisk cells

plisk cells sit in ordinary `sg13g2_stdcell` rows beside the kit's cells. You place them like any row cell, connect every CML pair as a pair, and feed every tail from one `plk_bias_1` through the net `VBN`.

## Placement

Every cell is 3.78 um high and a whole number of 0.48 um sites wide, with VDD and VSS on the Metal1 rails and its substrate and NWell ties under the rails over its whole width, so no tap cell is needed. Cells with PMOS devices (`plk_bias_1`, `plk_c2d_1`, `plk_d2c_1`) use the kit's full frame, with the NWell band across the whole cell. Cells with NMOS devices alone (`plk_cmlbuf_1`, `plk_cmllat_1`) use the compact frame: the kit's NWell band at each side and a strip along the top, with NMOS devices in the interior below the strip. At its sides a compact cell looks like a kit cell, so you can abut it in either flip to any kit cell, filler or decap. `signoff`'s abutment check places every plisk cell beside the kit cells with the largest NWell and pSD overhangs and beside the flow's fill and decap cells (`library.abuts` in `signoff/plisk.toml`).

## Signal levels

Every CML pin swings from VDD (high) down by the library swing (low), so any CML output can drive any CML input. A pair is two pins, `X` and `X_N`, and a cell reads only their difference.

`plk_cmllat_1` is a D latch that is transparent while CK is high. Its CK and CK_N pins take the library level like every other CML input, because the cell shifts the clock down inside. Two latches clocked on swapped clock pins make a static divider by two. The divider's highest clock and its self-oscillation are given in `cells/README.md`, with the runs that measured them. Note that the self-oscillation stays under the specification's 1.5 GHz, which stands open in `signoff/pending`.

You enter and leave the CML domain through the conversion cells. `plk_c2d_1` takes a rail-to-rail CMOS signal on A, like any kit input, and gives a CML pair that follows it. `plk_d2c_1` takes a CML pair and drives a rail-to-rail CMOS X that follows A, strong enough for the clock pins of kit flops. Its duty cycle at 1 GHz into four `sg13g2_dfrbp_1` clock pins is held between 40% and 60% by the specification. The swing is set by `plk_bias_1`, which holds the product of tail current and load at k VDD. The value of k and the swing that a chain of buffers settles to are given in `cells/README.md`, with the runs that measured them.

## Bias

`plk_bias_1` drives `VBN`. The net enters each CML cell on a vertical Metal2 pin and is routed like any other net. `VBN` is a gate voltage referred to the VSS of `plk_bias_1`, so every tail current follows the VSS difference between the bias cell and the tail. Keep that difference below 2 mV.

The bias loop is benched at both ends of its load.

| Load on VBN | Bench | Figure |
|---|---|---|
| 16 unit tails and 200 um of Metal2 | `benches/plk_bias_1.sp` | settling after power-up (the `plk_bias_1_settle` row) |
| one unit tail, no wire | `benches/plk_bias_1_light.sp` | settling, overshoot and ringing after power-up and a supply step |

You can therefore connect from 1 to 16 unit tails to one `plk_bias_1`. A larger load has not been benched. Use one `plk_bias_1` per cluster of at most 16 tails. Every cell holds one unit tail, except `plk_cmllat_1`, which holds two (the latch and its clock stage).

## Supply rails

A CML cell draws its tail current all the time, so its rails carry constant current. The kit's process specification ("Maximum Current Densities") allows 1 mA per um of Metal1 width above 0.36 um, for 11 years at 105 C, 0.3 mA per contact and 0.4 mA per Via1. The 0.44 um rail therefore carries at most 0.44 mA in each direction. A rail span between two power stripes is fed from both ends, so the CML current of all cells on that span must stay at or below 0.88 mA. Two rows that abut share the rail between them, and that limit covers both rows together. At about 0.2 mA a tail, that is four CML cells per rail span, or two latches. Add stripes where you need more.

## Routing

A CMOS net that runs beside one half of a CML pair couples its edge into that half only, and a CML pair is only as good as the difference between its halves. Route the two halves of a pair side by side on the same layers, and keep CMOS nets and `VBN` away from CML pairs. The demo block, which is not built yet, is where the routed CML path will be simulated with extracted coupling at both corners.
