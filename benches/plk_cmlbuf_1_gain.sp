plk_cmlbuf_1 pair gain and steering

Vdd VDD 0 {vdd}
xbias VBN VDD 0 plk_bias_1

* Pair at the common mode of a 0.3 VDD swing, inputs 2 mV apart
Vplus plus 0 {0.85*vdd+0.001}
Vminus minus 0 {0.85*vdd-0.001}
xbalanced plus minus b b_n VBN VDD 0 plk_cmlbuf_1

* Pair driven with 0.3 VDD and with 250 mV
Vhigh high 0 {vdd}
Vlow low 0 {0.7*vdd}
Vsmall small 0 {vdd-0.25}
xwide high low w w_n VBN VDD 0 plk_cmlbuf_1
xnarrow high small n n_n VBN VDD 0 plk_cmlbuf_1

.control
op

* Read gm R_L as the differential gain of the balanced pair
let gm_rl = (v(b) - v(b_n))/(v(plus) - v(minus))
echo "gm_rl = $&gm_rl"

* Read the share of the tail in the conducting half from the load drops
let steering_pct = 100*(v(VDD) - v(w_n))/((v(VDD) - v(w_n)) + (v(VDD) - v(w)))
echo "steering_pct = $&steering_pct"
let steering_250mv_pct = 100*(v(VDD) - v(n_n))/((v(VDD) - v(n_n)) + (v(VDD) - v(n)))
echo "steering_250mv_pct = $&steering_250mv_pct"
.endc
.end
