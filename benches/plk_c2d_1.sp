plk_c2d_1 swing, tail current and delay

Vdd VDD 0 {vdd}
xbias VBN VDD 0 plk_bias_1

* Ideal source, 1010 at 1 Gb/s
* The edges take 31 ps from rail to rail, which is 18.6 ps from 20 to 80%, the smallest slew of the
* kit's Liberty grid.
Vin in 0 dc 0 pulse(0 {vdd} 1n 31p 31p 969p 2n)

* Kit driver, converter under test and two buffer inputs on its outputs
* The converter's VSS pin goes through a 0 V source, so that the operating point reads its tail.
xdrive A in VDD 0 sg13g2_buf_4
xdut A X X_N VBN VDD tail plk_c2d_1
Vtail tail 0 0
xload1 X X_N l1 l1_n VBN VDD 0 plk_cmlbuf_1
xload2 X X_N l2 l2_n VBN VDD 0 plk_cmlbuf_1

.control
op
let tail_ua = i(Vtail)*1e6
echo "tail_ua = $&tail_ua"

* Stop off the source's edges, because ngspice stalled on an extracted netlist at an edge that fell on the stop time
tran 2p 5.5n
let half = v(VDD)[0]/2

* Take the settled levels at the end of a high and a low bit
meas tran x_high avg v(X) from=3.8n to=3.95n
meas tran x_low avg v(X) from=4.8n to=4.95n
let x_middle = (x_high + x_low)/2
let settled_mv = (x_high - x_low)*1000
echo "settled_mv = $&settled_mv"

* Report the peak to peak over the last whole period, as the swing rows read it
* The gates swing rail to rail, so each edge kicks X past its settled levels through the pair.
meas tran peak max v(X) from=3.5n to=5.5n
meas tran trough min v(X) from=3.5n to=5.5n
let swing_mv = (peak - trough)*1000
echo "swing_mv = $&swing_mv"

* Time both edges from the middle of A to the middle of X. A rises at 3 ns and 5 ns and falls at
* 4 ns, so each edge is searched from 0.1 ns before it.
meas tran delay_rise trig v(A) val=$&half rise=1 td=4.9n targ v(X) val=$&x_middle rise=1 td=4.9n
meas tran delay_fall trig v(A) val=$&half fall=1 td=3.9n targ v(X) val=$&x_middle fall=1 td=3.9n
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"

* Report the larger edge
let delay_ps = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps))/2
echo "delay_ps = $&delay_ps"
.endc
.end
