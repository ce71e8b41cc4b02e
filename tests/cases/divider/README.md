# Divider cases

Every `.txt` file here is written by `generate.py` (run `python3 generate.py` in this folder). The files have the layout and header that ngspice `wrdata` gives the divider benches, with these exceptions on purpose: `sof_header.txt` names latch 1, `sof_garbled.txt` has one value that does not parse, and `sof_empty.txt` is empty.

| Files | Content |
|---|---|
| `sof_*.txt` | Q and Q_N of latch 2 with CK equal to CK_N, CML levels |
| `NAME_Fghz.txt` | the clock and Q, Q_N of latch 2 for an input clock of F GHz, 16.25 input periods |
| `cmos_*.txt` | the same for the kit divider, Q and VDD rail to rail |

`cmllat_tanh.sp` and `kit_tanh.sp` are hand-written stand-ins for `plk_cmllat_1`, `sg13g2_dlhq_1` and `sg13g2_inv_1`, used to run both decks end to end without the kit's models.
