plk_cmlbuf_1 tail current and delay

Vdd VDD 0 {vdd}
xbias VBN VDD 0 plk_bias_1

* Buffer held in one state, its VSS pin carrying only the tail current
Vhigh held 0 {vdd}
Vlow held_n 0 {vdd-0.3}
xheld held held_n h h_n VBN VDD tail plk_cmlbuf_1
Vtail tail 0 0
xhload1 h h_n hl1 hl1_n VBN VDD 0 plk_cmlbuf_1
xhload2 h h_n hl2 hl2_n VBN VDD 0 plk_cmlbuf_1

* Ideal CML source at 1 Gb/s, pattern 1010
Vs s 0 pulse({vdd} {vdd-0.3} 0.5n 20p 20p 0.98n 2n)
Vs_n s_n 0 pulse({vdd-0.3} {vdd} 0.5n 20p 20p 0.98n 2n)

* Driver, buffer under test and two buffer inputs on its outputs
xdriver s s_n A A_N VBN VDD 0 plk_cmlbuf_1
xdut A A_N X X_N VBN VDD 0 plk_cmlbuf_1
xload1 X X_N l1 l1_n VBN VDD 0 plk_cmlbuf_1
xload2 X X_N l2 l2_n VBN VDD 0 plk_cmlbuf_1

.control
op
let tail_ua = i(Vtail)*1e6
echo "tail_ua = $&tail_ua"

tran 2p 4n

* Take the settled levels at the end of a high and a low bit
meas tran a_high avg v(A) from=2.3n to=2.45n
meas tran a_low avg v(A) from=3.3n to=3.45n
meas tran x_high avg v(X) from=2.3n to=2.45n
meas tran x_low avg v(X) from=3.3n to=3.45n
let a_middle = (a_high + a_low)/2
let x_middle = (x_high + x_low)/2

* Time both edges from the middle of A to the middle of X. The source falls at 2.5 ns and rises
* at 3.5 ns, so each edge is searched from 0.1 ns before it.
meas tran delay_rise trig v(A) val=$&a_middle rise=1 td=3.4n targ v(X) val=$&x_middle rise=1 td=3.4n
meas tran delay_fall trig v(A) val=$&a_middle fall=1 td=2.4n targ v(X) val=$&x_middle fall=1 td=2.4n
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"

* Report the larger edge
let delay_ps = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps))/2
echo "delay_ps = $&delay_ps"
.endc
.end
