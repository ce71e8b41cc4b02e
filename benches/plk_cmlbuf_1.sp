plk_cmlbuf_1 tail current, delay and swing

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

* Swing chain on a bias cell of its own, so that its edges do not reach the delay through VBN
xbias_swing vbn_swing VDD 0 plk_bias_1

* Kit source, 1010 at 1 Gb/s
* The edges take 31 ps from rail to rail, which is 18.6 ps from 20 to 80%, the smallest slew of the
* kit's Liberty grid.
Vin in 0 dc 0 pulse(0 {vdd} 1n 31p 31p 969p 2n)
xdrive cmos in VDD 0 sg13g2_buf_4
xc2d cmos c c_n vbn_swing VDD 0 plk_c2d_1

* Four buffers, the buffer for the swing and two buffer inputs on its outputs
x1 c c_n m1 m1_n vbn_swing VDD 0 plk_cmlbuf_1
x2 m1 m1_n m2 m2_n vbn_swing VDD 0 plk_cmlbuf_1
x3 m2 m2_n m3 m3_n vbn_swing VDD 0 plk_cmlbuf_1
x4 m3 m3_n m4 m4_n vbn_swing VDD 0 plk_cmlbuf_1
xswing m4 m4_n sw sw_n vbn_swing VDD 0 plk_cmlbuf_1
xswload1 sw sw_n sl1 sl1_n vbn_swing VDD 0 plk_cmlbuf_1
xswload2 sw sw_n sl2 sl2_n vbn_swing VDD 0 plk_cmlbuf_1

.control
op
let tail_ua = i(Vtail)*1e6
echo "tail_ua = $&tail_ua"

* Stop off the source's edges, because ngspice stalled on an extracted netlist at an edge that fell on the stop time
tran 2p 4.25n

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

* Find an edge of the swing buffer's X in each direction from the middle of its extremes
meas tran sw_peak max v(sw) from=1.5n to=3.5n
meas tran sw_trough min v(sw) from=1.5n to=3.5n
let sw_rough = (sw_peak + sw_trough)/2
meas tran sw_fall when v(sw)=$&sw_rough fall=1 td=1.5n
meas tran sw_rise when v(sw)=$&sw_rough rise=1 td=$&sw_fall

* Take the settled levels at the end of the bits before them
let high_from = sw_fall - 150p
let high_to = sw_fall - 50p
let low_from = sw_rise - 150p
let low_to = sw_rise - 50p
meas tran sw_high avg v(sw) from=$&high_from to=$&high_to
meas tran sw_low avg v(sw) from=$&low_from to=$&low_to
let settled_mv = (sw_high - sw_low)*1000
echo "settled_mv = $&settled_mv"

* Report the peak to peak over the same period, as the swing row reads it
let swing_mv = (sw_peak - sw_trough)*1000
echo "swing_mv = $&swing_mv"
.endc
.end
