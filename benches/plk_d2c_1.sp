plk_d2c_1 tail current, duty cycle and delay

Vdd VDD 0 {vdd}
xbias VBN VDD 0 plk_bias_1

* Converters held in both states, each VSS pin carrying only the tail current
Vhigh high 0 {vdd}
Vlow low 0 {vdd-0.3}
xheld1 high low h1 VBN VDD tail1 plk_d2c_1
Vtail1 tail1 0 0
xheld0 low high h0 VBN VDD tail0 plk_d2c_1
Vtail0 tail0 0 0

* Ideal source, 1 GHz clock
* The edges take 31 ps from rail to rail, which is 18.6 ps from 20 to 80%, the smallest slew of the
* kit's Liberty grid.
Vin in 0 dc 0 pulse(0 {vdd} 1n 31p 31p 469p 1n)

* Kit driver, plk_c2d_1 and four buffers
xdrive clock in VDD 0 sg13g2_buf_4
xc2d clock c c_n VBN VDD 0 plk_c2d_1
x1 c c_n n1 n1_n VBN VDD 0 plk_cmlbuf_1
x2 n1 n1_n n2 n2_n VBN VDD 0 plk_cmlbuf_1
x3 n2 n2_n n3 n3_n VBN VDD 0 plk_cmlbuf_1
x4 n3 n3_n n4 n4_n VBN VDD 0 plk_cmlbuf_1

* Converter for the duty cycle, into four flop clock pins with D low and RESET_B high
xduty n4 n4_n X VBN VDD 0 plk_d2c_1
xflop1 q1 q1_n X 0 VDD VDD 0 sg13g2_dfrbp_1
xflop2 q2 q2_n X 0 VDD VDD 0 sg13g2_dfrbp_1
xflop3 q3 q3_n X 0 VDD VDD 0 sg13g2_dfrbp_1
xflop4 q4 q4_n X 0 VDD VDD 0 sg13g2_dfrbp_1

* Converter for the delay, driven by its own buffer from the third, into two flop clock pins
* Its supply is its own, so that its current is read without the rest of the bench.
Vdd2 VDD2 0 {vdd}
xdriver n3 n3_n A A_N VBN VDD 0 plk_cmlbuf_1
xdut A A_N Y VBN VDD2 0 plk_d2c_1
xflop5 q5 q5_n Y 0 VDD VDD 0 sg13g2_dfrbp_1
xflop6 q6 q6_n Y 0 VDD VDD 0 sg13g2_dfrbp_1

.control
* Print the tail in both states, because its drain sits lower with A low. Each value printed under
* a name is judged.
op
let tail_a1_ua = i(Vtail1)*1e6
let tail_a0_ua = i(Vtail0)*1e6
echo "tail_ua = $&tail_a1_ua"
echo "tail_ua = $&tail_a0_ua"

* Keep the last five periods, after the chain has settled
* Stop off the source's edges, because ngspice stalled on an extracted netlist at an edge that fell on the stop time
tran 5p 8.25n 3n
let half = v(VDD)[0]/2

* Write X for duty.py
set wr_singlescale
set wr_vecnames
wrdata duty.txt v(X) v(VDD)

* Find an edge of A in each direction from the middle of its extremes
meas tran a_peak max v(A) from=6n to=7n
meas tran a_trough min v(A) from=6n to=7n
let a_rough = (a_peak + a_trough)/2
meas tran a_rise when v(A)=$&a_rough rise=1 td=6n
meas tran a_fall when v(A)=$&a_rough fall=1 td=$&a_rise

* Take the settled levels of A at the end of the half periods before them
let high_from = a_fall - 150p
let high_to = a_fall - 50p
let low_from = a_rise - 150p
let low_to = a_rise - 50p
meas tran a_high avg v(A) from=$&high_from to=$&high_to
meas tran a_low avg v(A) from=$&low_from to=$&low_to
let a_middle = (a_high + a_low)/2

* Time both edges from the middle of A to 50% of Y
let rise_from = a_rise - 100p
let fall_from = a_fall - 100p
meas tran delay_rise trig v(A) val=$&a_middle rise=1 td=$&rise_from targ v(Y) val=$&half rise=1 td=$&rise_from
meas tran delay_fall trig v(A) val=$&a_middle fall=1 td=$&fall_from targ v(Y) val=$&half fall=1 td=$&fall_from
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"

* Report the larger edge
let delay_ps = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps))/2
echo "delay_ps = $&delay_ps"

* Average the supply current over four whole periods
meas tran average avg i(Vdd2) from=3.5n to=7.5n
let average_ua = -average*1e6
echo "average_ua = $&average_ua"
.endc
.end
