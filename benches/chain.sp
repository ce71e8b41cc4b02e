chain swing at the tenth plk_cmlbuf_1 from plk_c2d_1

Vdd VDD 0 {vdd}
xbias VBN VDD 0 plk_bias_1

* Kit source, 1010 at 1 Gb/s
* The edges take 31 ps from rail to rail, which is 18.6 ps from 20 to 80%, the smallest slew of the
* kit's Liberty grid.
Vin in 0 dc 0 pulse(0 {vdd} 1n 31p 31p 969p 2n)
xdrive cmos in VDD 0 sg13g2_buf_4
xc2d cmos n0 n0_n VBN VDD 0 plk_c2d_1

* Ten buffers
x1 n0 n0_n n1 n1_n VBN VDD 0 plk_cmlbuf_1
x2 n1 n1_n n2 n2_n VBN VDD 0 plk_cmlbuf_1
x3 n2 n2_n n3 n3_n VBN VDD 0 plk_cmlbuf_1
x4 n3 n3_n n4 n4_n VBN VDD 0 plk_cmlbuf_1
x5 n4 n4_n n5 n5_n VBN VDD 0 plk_cmlbuf_1
x6 n5 n5_n n6 n6_n VBN VDD 0 plk_cmlbuf_1
x7 n6 n6_n n7 n7_n VBN VDD 0 plk_cmlbuf_1
x8 n7 n7_n n8 n8_n VBN VDD 0 plk_cmlbuf_1
x9 n8 n8_n n9 n9_n VBN VDD 0 plk_cmlbuf_1
x10 n9 n9_n n10 n10_n VBN VDD 0 plk_cmlbuf_1

* Two buffer inputs on the tenth output
xload1 n10 n10_n o1 o1_n VBN VDD 0 plk_cmlbuf_1
xload2 n10 n10_n o2 o2_n VBN VDD 0 plk_cmlbuf_1

.control
* Stop off the source's edges, because ngspice stalled on an extracted netlist at an edge that fell on the stop time
tran 5p 7.25n

* Find an edge of the tenth output in each direction from the middle of its extremes
meas tran peak max v(n10) from=5n to=7n
meas tran trough min v(n10) from=5n to=7n
let rough = (peak + trough)/2
meas tran rise when v(n10)=$&rough rise=1 td=5n
meas tran fall when v(n10)=$&rough fall=1 td=$&rise

* Take the settled levels at the end of the bits before them
let high_from = fall - 150p
let high_to = fall - 50p
let low_from = rise - 150p
let low_to = rise - 50p
meas tran high avg v(n10) from=$&high_from to=$&high_to
meas tran low avg v(n10) from=$&low_from to=$&low_to
let settled_mv = (high - low)*1000
echo "settled_mv = $&settled_mv"

* Report the peak to peak over the same period, as the chain row reads it
let swing_mv = (peak - trough)*1000
echo "swing_mv = $&swing_mv"
.endc
.end
