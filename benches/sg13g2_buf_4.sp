sg13g2_buf_4 delay and supply current at fan-outs of four and two and into two flop clock pins

* Supplies
* Each cell under test has a supply of its own, so that its current is read without its driver and load.
Vdd VDD 0 {vdd}
Vdd4 VDD4 0 {vdd}
Vdd2 VDD2 0 {vdd}

* Ideal source, 1010 at 1 Gb/s
* The edges take 31 ps from rail to rail, which is 18.6 ps from 20 to 80%, the smallest slew of the
* kit's Liberty grid.
Vin in 0 dc 0 pulse(0 {vdd} 1n 31p 31p 969p 2n)

* Fan-out of four
xdrive4 a4 in VDD 0 sg13g2_buf_4
xdut4 x4 a4 VDD4 0 sg13g2_buf_4
xload4a y4a x4 VDD 0 sg13g2_buf_4
xload4b y4b x4 VDD 0 sg13g2_buf_4
xload4c y4c x4 VDD 0 sg13g2_buf_4
xload4d y4d x4 VDD 0 sg13g2_buf_4

* Fan-out of two, the load of the plk_cmlbuf_1 delay bench
xdrive2 a2 in VDD 0 sg13g2_buf_4
xdut2 x2 a2 VDD2 0 sg13g2_buf_4
xload2a y2a x2 VDD 0 sg13g2_buf_4
xload2b y2b x2 VDD 0 sg13g2_buf_4

* Beside plk_d2c_1, a 1 GHz clock into two flop clock pins with D low and RESET_B high
Vddf VDDF 0 {vdd}
Vclock clock 0 dc 0 pulse(0 {vdd} 1n 31p 31p 469p 1n)
xdrivef af clock VDD 0 sg13g2_buf_4
xdutf xf af VDDF 0 sg13g2_buf_4
xflop1 qf1 qf1_n xf 0 VDD VDD 0 sg13g2_dfrbp_1
xflop2 qf2 qf2_n xf 0 VDD VDD 0 sg13g2_dfrbp_1

.control
* Read the static current with A low
op
let fo4_static_a0_na = -i(Vdd4)*1e9
let fo2_static_a0_na = -i(Vdd2)*1e9
echo "fo4_static_a0_na = $&fo4_static_a0_na"
echo "fo2_static_a0_na = $&fo2_static_a0_na"

* Read it again with A high
* Each op makes a new plot, so every figure is printed before the next analysis.
let supply = v(VDD)
alter Vin dc = $&supply
op
let fo4_static_a1_na = -i(Vdd4)*1e9
let fo2_static_a1_na = -i(Vdd2)*1e9
echo "fo4_static_a1_na = $&fo4_static_a1_na"
echo "fo2_static_a1_na = $&fo2_static_a1_na"

* Run the pattern
alter Vin dc = 0
* Stop off the source's edges, because ngspice stalled on an extracted netlist at an edge that fell on the stop time
tran 1p 8.25n
let half = v(VDD)[0]/2

* Time the third rising and falling edge at 50% of VDD
meas tran fo4_rise trig v(a4) val=$&half rise=3 targ v(x4) val=$&half rise=3
meas tran fo4_fall trig v(a4) val=$&half fall=3 targ v(x4) val=$&half fall=3
meas tran fo2_rise trig v(a2) val=$&half rise=3 targ v(x2) val=$&half rise=3
meas tran fo2_fall trig v(a2) val=$&half fall=3 targ v(x2) val=$&half fall=3

* Take the larger and the mean of each pair
let fo4_rise_ps = fo4_rise*1e12
let fo4_fall_ps = fo4_fall*1e12
let fo4_delay_ps = (fo4_rise_ps + fo4_fall_ps)/2 + abs(fo4_rise_ps - fo4_fall_ps)/2
let fo4_mean_ps = (fo4_rise_ps + fo4_fall_ps)/2
echo "fo4_rise_ps = $&fo4_rise_ps"
echo "fo4_fall_ps = $&fo4_fall_ps"
echo "fo4_delay_ps = $&fo4_delay_ps"
echo "fo4_mean_ps = $&fo4_mean_ps"
let fo2_rise_ps = fo2_rise*1e12
let fo2_fall_ps = fo2_fall*1e12
let fo2_delay_ps = (fo2_rise_ps + fo2_fall_ps)/2 + abs(fo2_rise_ps - fo2_fall_ps)/2
let fo2_mean_ps = (fo2_rise_ps + fo2_fall_ps)/2
echo "fo2_rise_ps = $&fo2_rise_ps"
echo "fo2_fall_ps = $&fo2_fall_ps"
echo "fo2_delay_ps = $&fo2_delay_ps"
echo "fo2_mean_ps = $&fo2_mean_ps"

* Average the supply current over two whole periods
* The window opens and closes halfway through a bit, where every node has settled.
meas tran fo4_average avg i(Vdd4) from=3.5n to=7.5n
meas tran fo2_average avg i(Vdd2) from=3.5n to=7.5n
let fo4_average_ua = -fo4_average*1e6
let fo2_average_ua = -fo2_average*1e6
echo "fo4_average_ua = $&fo4_average_ua"
echo "fo2_average_ua = $&fo2_average_ua"

* Time the fifth rising and falling edge of the clock into the flops
meas tran flop2_rise trig v(af) val=$&half rise=5 targ v(xf) val=$&half rise=5
meas tran flop2_fall trig v(af) val=$&half fall=5 targ v(xf) val=$&half fall=5
let flop2_rise_ps = flop2_rise*1e12
let flop2_fall_ps = flop2_fall*1e12
let flop2_delay_ps = (flop2_rise_ps + flop2_fall_ps)/2 + abs(flop2_rise_ps - flop2_fall_ps)/2
echo "flop2_rise_ps = $&flop2_rise_ps"
echo "flop2_fall_ps = $&flop2_fall_ps"
echo "flop2_delay_ps = $&flop2_delay_ps"

* Average its supply current over four whole clock periods
meas tran flop2_average avg i(Vddf) from=3.75n to=7.75n
let flop2_average_ua = -flop2_average*1e6
echo "flop2_average_ua = $&flop2_average_ua"
.endc
.end
