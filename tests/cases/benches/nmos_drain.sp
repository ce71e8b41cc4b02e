* Stand-in sg13_lv_nmos whose current rises with its drain voltage

* Draw 1 mA/V of gate voltage times (1 + V_DS/1 V), so a unit tail on VBN from bias_fixed.sp reads
* replica_ua (1 + V_DS) whatever its size.
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
Bd d s i = 1m*v(g, s)*(1 + v(d, s))
.ends
