# Using plisk cells

plisk cells sit in ordinary `sg13g2_stdcell` rows beside the kit's cells. You place them like any row cell, connect every CML pair as a pair, and feed every tail from one `plk_bias_1` through the net `VBN`.

## Placement

Every cell is 3.78 um high and a whole number of 0.48 um sites wide, with VDD and VSS on the Metal1 rails and its substrate and NWell ties under the rails over its whole width, so no tap cell is needed. Cells with PMOS devices (`plk_bias_1`, `plk_c2d_1`, `plk_d2c_1`) use the kit's full frame, with the NWell band across the whole cell. Cells with NMOS devices alone (`plk_cmlbuf_1`, `plk_cmllat_1`) use the compact frame: the kit's NWell band at each side and a strip along the top, with NMOS devices in the interior below the strip. At its sides a compact cell looks like a kit cell, so you can abut it in either flip to any kit cell, filler or decap. `signoff`'s abutment check places every plisk cell beside the kit cells with the largest NWell and pSD overhangs and beside the flow's fill and decap cells (`library.abuts` in `signoff/plisk.toml`).

## Signal levels

Every CML pin swings from VDD (high) down by the library swing (low), so any CML output can drive any CML input. A pair is two pins, `X` and `X_N`, and a cell reads only their difference.

`plk_cmllat_1` is a D latch that is transparent while CK is high. Its CK and CK_N pins take the library level like every other CML input, because the cell shifts the clock down inside. Two latches clocked on swapped clock pins make a static divider by two. The divider's highest clock and its self-oscillation are given in `cells/README.md`, with the runs that measured them. Note that the self-oscillation stays under the specification's 1.5 GHz, which stands open in `signoff/pending`.

You enter and leave the CML domain through the conversion cells. `plk_c2d_1` takes a rail-to-rail CMOS signal on A, like any kit input, and gives a CML pair that follows it. `plk_d2c_1` takes a CML pair and drives a rail-to-rail CMOS X that follows A, strong enough for the clock pins of kit flops. Its duty cycle at 1 GHz into four `sg13g2_dfrbp_1` clock pins is held between 40% and 60% by the specification. The swing is set by `plk_bias_1`, which holds the product of tail current and load near k VDD at typ and slow. With fast transistors its amplifier runs out of headroom, so the swing rises past 450 mV, and at 1.32 V with low-resistance rppd the tail current rises past 280 uA. The value of k and the swing that a chain of buffers settles to are given in `cells/README.md`, with the runs that measured them.

## Bias

`plk_bias_1` drives `VBN`. The net enters each CML cell on a vertical Metal2 pin and is routed like any other net. `VBN` is a gate voltage referred to the VSS of `plk_bias_1`, so every tail current follows the VSS difference between the bias cell and the tail. Keep that difference below 2 mV.

The bias loop is benched at both ends of its load.

| Load on VBN | Bench | Figure |
|---|---|---|
| 16 unit tails and 200 um of Metal2 | `benches/plk_bias_1.sp` | settling after power-up (the `plk_bias_1_settle` row) |
| one unit tail, no wire | `benches/plk_bias_1_light.sp` | settling, overshoot and ringing after power-up and a supply step |

You can therefore connect from 1 to 16 unit tails to one `plk_bias_1`. A larger load has not been benched. Use one `plk_bias_1` per cluster of at most 16 tails. Every cell holds one unit tail, except `plk_cmllat_1`, which holds two (the latch and its clock stage).

## Supply rails

A CML cell draws its tail current all the time, so its rails carry constant current. The kit's process specification ("Maximum Current Densities") allows 1 mA per um of Metal1 width above 0.36 um, for 11 years at 105 C, 0.3 mA per contact and 0.4 mA per Via1. The 0.44 um rail therefore carries at most 0.44 mA in each direction. A rail span between two power stripes is fed from both ends, so the CML current of all cells on that span must stay at or below 0.88 mA. Two rows that abut share the rail between them, and that limit covers both rows together. At about 0.2 mA a tail, that is four CML cells per rail span, or two latches. Add stripes where you need more. Note that the current limit is not the tighter one. The via stack from a rail to a stripe raises VSS under every tail it feeds, and in the demo block the 2 mV bound on the VSS difference from `plk_bias_1`, not the current, set the rows and the stripes (see "Demo block grid" below).

### Rail check

`plisk/rails.py` checks the rails of a placed or routed block at both corners of the specification. It runs OpenROAD's `analyze_power_grid` on VSS and VDD with the Liberty of each corner, whose `cell_leakage_power` gives every CML cell's supply current, and reports these figures, each the worse of typ and slow and named by instance or by layer and place:

| Figure | Bound | Meaning |
|---|---|---|
| `vss_difference_mv` | 2 mV | Largest difference of VSS between the Metal1 rail nodes under a CML cell and those under the `plk_bias_1` that drives its `VBN` |
| `current_ratio` | 1 | Largest current over its limit, over every metal segment and every via of both grids |
| `vdd_difference_mv` | none | As `vss_difference_mv`, on VDD |
| `vss_rise_mv`, `vdd_drop_mv` | none | Largest rise of VSS and drop of VDD under any plisk cell |
| `metal1_current_ma` | none | Largest current in a Metal1 segment |
| `plisk_current_ma` | none | Supply current of all plisk cells |

The limits are those of the process specification above, for every metal and via layer. A via's current is shared over its cuts, and a Metal1 segment is as wide as the rail and pin shapes at their narrowest along it.

You give the database, the kit's Liberty and the plisk Liberty of each corner:

```
python -m plisk.rails block.odb \
  --lib typ=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib --lib typ=PLISK_TYP_LIB \
  --lib slow=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib --lib slow=PLISK_SLOW_LIB \
  --out build/rails
```

The command prints the figures and every failure, writes them to `rails.txt` in the run folder, keeps the reports of each corner in a folder of its own and exits with status 1 on any failure. From Python, `rails.check(odb, {"typ": [...], "slow": [...]}, out_dir)` returns the figures and the failures. A missing tool, report or Liberty cell, an unparsed line, a cell without a rail node and an OpenROAD error are failures.

OpenROAD's voltage report holds one voltage per supply pin of an instance, at a terminal node into which OpenROAD feeds the instance's whole current. That node is tied through 1 mohm to each grid node on the pin's rail shape, so the rail under a cell acts as one node. A plisk cell's supply pin is its rail alone, for that reason, and the stubs that join it inside the cell stay under OBS. Its EM report holds the current of every resistor of its grid model, without widths or cut counts. The check therefore also writes the model with `write_pg_spice`, solves it with ngspice for the voltage of every rail node, and requires both reports to agree with that solution. A via array smaller than OpenROAD's node pitch is one resistor, the cut resistance over the cut count. The resistances are those of the technology LEF, which are the process specification's maxima (0.135 ohm per square of Metal1, 20 ohm a cut of Via1 to Via4 and 4 ohm a cut of TopVia1), and the platform's stripes, which are the block's pins, are ideal sources. The check sets these resistances on the database's layers before it solves, because the flow's `set_layer_rc` writes its own correlation values there (1.37 ohm per square of Metal1 and 2 ohm a cut of Via1 to Via4) and every database that the flow writes keeps them. The same resistances serve both corners, although the slow corner runs at 125 C.

Note that the via stacks, not the rails, set most of the rise. The platform's stack from a Metal1 rail to a TopMetal1 stripe has five cuts of each of Via1 to Via4 and two of TopVia1, 18 ohm in all, against 11.6 ohm for half a span of rail. Two buffers of 222 uA at a quarter and three quarters of a span raise VSS under them by 1.29 mV in the rail (I R L / 8) and 4.00 mV in the stacks. The VDD stripes of the platform lie halfway between the VSS stripes, so a VDD span is offset from the VSS span by half a pitch.

### Demo block grid

The demo block places its CML chain in rows 4, 6 and 8, so that no two rows of tails share a rail, with gaps between the cells so that each row's tails spread over more stripes, and `plk_bias_1` in the middle of row 10. The TopMetal1 stripes are 4 um wide, every 12.6 um for each net. Both were chosen from a sweep of five row arrangements and nine sets of stripes. Each candidate is re-placed on the placed block, filled, given its grid as the flow draws it (`pdn.tcl` and `rail_vias.tcl`) and judged by the rail check at both corners. You rerun it, in about 5 minutes on six workers, after `plisk block demo` has written the placed block:

```
.venv/bin/python block/demo/grid_sweep.py build/block/demo/results/ihp-sg13g2/plisk_demo/base/3_place.odb --jobs 6
```

It writes its table, "Demo block grid sweep", beside the block. The routed block reads these figures (`plisk block demo`, in `build/block/demo/block.txt`):

| Figure | typ | slow |
|---|---|---|
| `vss_difference_mv` | 1.212 | 0.964 |
| `vdd_difference_mv` | 3.208 | 2.552 |
| `current_ratio` | 0.621 | 0.493 |

The first placement, with the chain in rows 4 to 7 and stripes 2.2 um wide every 25.2 um, reads 4.5 mV and 1.52 times the current limit in the sweep. Note that the chosen stripes cover 63% of the core width, and their via stacks block Metal2 and Metal4 at every rail of their own net. The detailed router ends the block with no violations, but a block with more cells may need narrower stripes. The sweep's best with 2.2 um stripes every 12.6 um (35% of the width) is `spread_w2.2_p12.6_o6`, with a margin of 0.20 against 0.38.

## Routing

A CMOS net that runs beside one half of a CML pair couples its edge into that half only, and a CML pair is only as good as the difference between its halves. Route the two halves of a pair side by side on the same layers, and keep CMOS nets and `VBN` away from CML pairs.

Every signal pin of a plisk cell is reachable by OpenROAD's detailed router in both row orientations. The LEF gives each pin the metal of its own net within 0.48 um of the labelled pin shape, on Metal1 and, through Via1, on Metal2, and it lists the cell's Via1 cuts under OBS, so that a router's via keeps its spacing from them. Note that the flow's router routes each half of a pair on its own. It does not keep the halves side by side, and no pair router is built yet (see the demo block below). OpenROAD keeps a net whose wires are in the database as FIXED before global routing, and routes round it, so a pair router can draw both halves first. It must draw every connection to the pins itself, because the global router skips such a net whole.

## Demo block

`block/demo/` holds a small block that uses every cell of the first release in ordinary `sg13g2_stdcell` rows. A CMOS clock enters on `clk_in` and becomes a CML pair in `plk_c2d_1`. It passes four `plk_cmlbuf_1` and a divider of two `plk_cmllat_1`, and `plk_d2c_1` turns the divided clock back into CMOS, which clocks a 4-bit counter of `sg13g2_dfrbp_1` flops. One `plk_bias_1` feeds `VBN` to every CML cell.

| File | Holds |
|---|---|
| `demo.v` | The structural netlist, because synthesis cannot map to CML cells |
| `demo.sdc` | The 2 GHz input clock, the divided clock created at `u_d2c/X`, and `set_dont_touch` on every CML cell, CML net and `VBN` |
| `config.mk` | The ORFS configuration: the plisk LEF, Liberty and GDS as additional views, the structural netlist in place of synthesis, plain fill cells |
| `place.tcl` | The fixed rows of the CML cells, and the connection of their supplies, which `global_connect` skips while they are untouchable |
| `pdn.tcl` | The power grid |
| `rail_vias.tcl` | The removal of rail via stacks that would break M2.b against a cell's Metal2 |

You run the block with one command, after `make` has built the cells and the Liberty:

```
plisk block demo [--cores N]
```

It runs OpenROAD-flow-scripts from `$FLOW_HOME` with the `ihp-sg13g2` platform in `build/block/demo` (`WORK_HOME`), on every core unless you give `--cores`, and prints each flow stage as it starts and ends. Then it checks the routed block, writes `build/block/demo/block.txt` and exits with status 1 on any failure:

- every CML net and `VBN` connects exactly the pins that `demo.v` gives it in the database, so that no buffer, tree or swapped cell has entered the CML path (`plisk/routed.py`). This compares the nets' pins, not their wires; that the wires join those pins is for the LVS of `signoff`'s routed check;
- the rail check of `plisk/rails.py` at both corners (see "Rail check" above);
- for each CML pair, the share of its routed length that runs beside the other half, on the neighbouring track of the same layer. This is reported, not judged.

`plisk block demo --checks-only` checks the last routed result again. `signoff`'s routed check then holds the block's final database and GDS to the cells as drawn and runs the kit's DRC and LVS on it.

The `plk_cmllat_1` layout runs a Metal2 wire 0.105 um from its VDD rail. A Metal1-to-TopMetal1 via stack of the power grid over it would put its Metal2 pad 0.18 um from that wire, under M2.b, and pdngen does not see the cell's Metal2. `rail_vias.tcl` therefore removes such stacks after pdngen, and the rail check judges the grid without them.

These figures come from `plisk block demo --cores 6` on this machine, with the grid and rows of "Demo block grid" above.

| Figure | Value |
|---|---|
| Die and core | 180 by 150 um, core 140.16 by 105.84 um |
| Cells | 26 placed, 9 of them plisk cells, fill cells left out |
| Flow | 152 s wall on 6 cores, of which 37 s global and 46 s detailed routing, most of both in pin access |
| Detailed routing | no violation, no antenna violation |
| CML nets | every one connects exactly the pins of `demo.v` |
| VSS difference from `plk_bias_1` | 1.212 mV at typ, 0.964 mV at slow (bound 2 mV) |
| Largest current over its limit | 0.621 at typ (0.273 mA in a Metal1 rail), 0.493 at slow |
| Pairs beside their other half | 0% to 88% of their length |


## Liberty

`plisk lib` writes one Liberty for each corner of the specification, `build/lib/plisk_typ_1p20V_25C.lib` and `build/lib/plisk_slow_1p08V_125C.lib`, named as the kit names its own. `make` runs it after the cells are built, and `make views` copies both files into `lib/`, where signoff's rebuilt check holds them equal to the built ones. You can write one corner with `plisk lib --corner typ`. Every line of both files is written by `plisk lib`.

| Item | Taken from |
|---|---|
| Pins in port order, with their directions | the netlisted schematic and the `dir` of each pin of the xschem symbol |
| VDD and VSS as `pg_pin` (primary power and ground), with a `voltage_map` | the symbol |
| Area | the width in the LEF SIZE times 3.78 um |
| Function of each output | the `function` attribute of the output pin in the symbol |
| The `latch` group of `plk_cmllat_1` (enable CK, data in D, Q is IQ and Q_N is IQN) | the symbol's `latch_enable` and `latch_data_in` properties |
| One `leakage_power` group for each legal input state, and `cell_leakage_power` | an ngspice operating point of the netlisted schematic |

`plk_bias_1` has no function. VBN is its output and an input of every other cell.

The file holds no timing. The cells carry no timing arcs, no setup or hold and no pin capacitances, so a timing tool can place them but cannot time a path through them. That comes with `plisk char`, and until then signoff's liberty and arcs checks stay open.

### Leakage

A CML cell draws its tail current whatever its inputs, and the Liberty carries that current as leakage, so that OpenROAD's `analyze_power_grid` sees it. The leakage is VDD times the current from the cell's own VDD source at the DC operating point. Each cell is placed in every legal input state of its row in `signoff/plisk.toml` (`legal` and `levels`), with CML inputs at VDD and VDD - 0.3 V and CMOS inputs at the rails. VBN comes from a `plk_bias_1` instance as the row's `fixture` places it, but on a supply of its own, so the bias current is not counted in the cell. `plk_bias_1` itself is measured with VBN unloaded. One single-threaded ngspice session per corner holds every cell and state and takes about two seconds.

The latch has six states, two transparent and both stored values in each of the two held input states. A held state is reached by a DC sweep that opens the latch with the stored value, closes it and then sets the final data. A single operating point is not used for it, because ngspice reaches the operating point of the deck by gmin stepping, which ignores `.nodeset` and leaves a held latch at its metastable point. Every output must sit at the level that its function gives, past the output levels of `signoff/plisk.toml` or within 10% of a rail for a CMOS output, or `plisk lib` fails.

`cell_leakage_power` is the largest of the cell's states, so that a power-grid check that reads it is conservative. Note that OpenSTA's `report_power` (version 3.1.0) weights the `when` states by their probability. With its default activity, half of that probability falls on illegal states such as A and A_N both high, so an instance of `plk_d2c_1` reports 281.2 uW at typ against its largest state of 285.8 uW.

These figures come from `plisk lib` on the schematics of this commit. The supply current is the leakage over VDD (1.2 V at typ and 1.08 V at slow).

| Cell | State | Current, typ (uA) | Leakage, typ (uW) | Current, slow (uA) | Leakage, slow (uW) |
|---|---|---|---|---|---|
| plk_bias_1 | VBN unloaded | 330.6 | 396.7 | 260.7 | 281.5 |
| plk_cmlbuf_1 | either | 224.6 | 269.5 | 174.5 | 188.4 |
| plk_cmllat_1 | transparent | 440.7 | 528.8 | 345.9 | 373.6 |
| plk_cmllat_1 | held, largest | 448.6 | 538.3 | 357.3 | 385.9 |
| plk_c2d_1 | either | 226.0 | 271.2 | 176.6 | 190.7 |
| plk_d2c_1 | A low | 222.7 | 267.2 | 172.1 | 185.9 |
| plk_d2c_1 | A high | 238.2 | 285.8 | 192.8 | 208.2 |

The buffer's figure is compared in the tests with the tail current of its bench's operating point on the same netlist.
