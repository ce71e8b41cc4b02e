coupling of a switching CMOS net into one half of a CML pair and into VBN

Vdd VDD 0 {vdd}
xbias VBN VDD 0 plk_bias_1

* Victim buffer held with X high, VSS pin through a 0 V source to read its tail
Va A 0 {vdd}
Vb A_N 0 {vdd-0.3}
xvictim A A_N X X_N VBN VDD tail plk_cmlbuf_1
Vtail tail 0 0

* Other load of each output, and 1 pF of tails and wire on VBN
Cx X 0 40f
Cxn X_N 0 40f
Cvbn VBN 0 1p

* CMOS aggressor beside X only, and beside VBN, falling 1.08 V in 50 ps
Ediff diff 0 X X_N 1
Vagg agg 0 pulse({vdd} {vdd-1.08} 2n 50p 50p 10n 20n)
Ccx agg X 25f
Ccv agg VBN 25f

.control
tran 1p 6n
meas tran x_before find v(X) at=1.9n
meas tran x_low min v(X) from=2n to=3n
meas tran diff_before find v(diff) at=1.9n
meas tran diff_low min v(diff) from=2n to=3n
meas tran vbn_before find v(VBN) at=1.9n
meas tran vbn_low min v(VBN) from=2n to=6n
meas tran tail_before find i(Vtail) at=1.9n
meas tran tail_low min i(Vtail) from=2n to=6n
let x_dip_mv = 1000*(x_before - x_low)
let diff_left_mv = 1000*diff_low
let diff_before_mv = 1000*diff_before
let vbn_dip_mv = 1000*(vbn_before - vbn_low)
let tail_dip_pct = 100*(1 - tail_low/tail_before)
echo "x_dip_mv = $&x_dip_mv"
echo "diff_before_mv = $&diff_before_mv"
echo "diff_left_mv = $&diff_left_mv"
echo "vbn_dip_mv = $&vbn_dip_mv"
echo "tail_dip_pct = $&tail_dip_pct"
.endc
.end
