* Stand-in sg13_lv_nmos

* Draw 1 mA/V from drain to source whatever the size, so a unit tail reads 1000 uA per volt of VBN
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
Bd d s i = 1m*v(g, s)
.ends
