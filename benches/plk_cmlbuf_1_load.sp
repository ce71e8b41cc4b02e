plk_cmlbuf_1_load load resistance and capacitance at X

Vdd VDD 0 {vdd}

* Buffer held with X low, VSS pin through a 0 V source to read the tail current
xbias_held vbn_held VDD 0 plk_bias_1
Vheld_a held_a 0 {vdd-0.3}
Vheld_b held_b 0 {vdd}
xheld held_a held_b h h_n vbn_held VDD tail plk_cmlbuf_1
Vtail tail 0 0
xheld_load1 h h_n hl1 hl1_n vbn_held VDD 0 plk_cmlbuf_1
xheld_load2 h h_n hl2 hl2_n vbn_held VDD 0 plk_cmlbuf_1

* Buffer held at balance, where its outputs cross during an edge. Each buffer has its own bias
* cell, so that the probe currents do not meet on VBN.
xbias_balanced vbn_balanced VDD 0 plk_bias_1
Vmiddle middle 0 {vdd-0.15}
xbalanced middle middle b b_n vbn_balanced VDD 0 plk_cmlbuf_1
xbalanced_load1 b b_n bl1 bl1_n vbn_balanced VDD 0 plk_cmlbuf_1
xbalanced_load2 b b_n bl2 bl2_n vbn_balanced VDD 0 plk_cmlbuf_1

* Unit small-signal current into the held X, and into the balanced X and out of its X_N. The
* balanced outputs are driven apart because they move apart in an edge, and the inputs of the
* loads couple them.
Iheld 0 h dc 0 ac 1
Ibalanced 0 b dc 0 ac 1
Ibalanced_n b_n 0 dc 0 ac 1

.control
op

* Read the load from the drop that the tail current makes on it
let load_ohm = (v(VDD) - v(h))/i(Vtail)
echo "load_ohm = $&load_ohm"
set load = $&load_ohm

* Read each capacitance from the imaginary part of the admittance at 1 GHz
ac lin 1 1g 1g
let load_held_ff = 1e15*imag(1/v(h))/(2*pi*1g)
let load_ff = 1e15*imag(1/v(b))/(2*pi*1g)
echo "load_held_ff = $&load_held_ff"
echo "load_ff = $&load_ff"

* Take 0.69 R C, with the load kept over from the operating point
let hand_delay_ps = 0.69*$load*load_ff*1e-3
echo "hand_delay_ps = $&hand_delay_ps"
.endc
.end
