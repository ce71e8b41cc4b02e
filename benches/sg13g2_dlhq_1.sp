sg13g2_dlhq_1 delays, static current and current with a 1 GHz clock, beside plk_cmllat_1

* Supplies
* Each latch under test has a supply of its own, so that its current is read without its drivers and loads.
Vdd VDD 0 {vdd}
Vdd_clocked VDD_clocked 0 {vdd}
Vdd_clock VDD_clock 0 {vdd}
Vdd_open VDD_open 0 {vdd}

* Ideal sources, a 1 GHz clock and D at 1 Gb/s changing halfway through each low clock phase
* The edges take 31 ps from rail to rail, which is 18.6 ps from 20 to 80%, the smallest slew of the
* kit's Liberty grid. GATE starts high, so that only the latches held for the static current are
* in hold at the operating point.
Vgate_in gate_in 0 pulse({vdd} 0 1n 31p 31p 469p 1n)
Vd_in d_in 0 pulse(0 {vdd} 1.25n 31p 31p 969p 2n)

* GATE to Q, Q toggling on every rising GATE, two sg13g2_buf_4 inputs on Q
xgate_drive gate gate_in VDD 0 sg13g2_buf_4
xd_drive dc d_in VDD 0 sg13g2_buf_4
xclocked qc dc gate VDD_clocked 0 sg13g2_dlhq_1
xc_load1 yc1 qc VDD 0 sg13g2_buf_4
xc_load2 yc2 qc VDD 0 sg13g2_buf_4

* The same clock with D held low, for the current of the clock alone
xgate_drive2 gate2 gate_in VDD 0 sg13g2_buf_4
xclock qk 0 gate2 VDD_clock 0 sg13g2_dlhq_1
xk_load1 yk1 qk VDD 0 sg13g2_buf_4
xk_load2 yk2 qk VDD 0 sg13g2_buf_4

* D to Q with GATE held high
xd_drive2 d d_in VDD 0 sg13g2_buf_4
xopen qd d VDD VDD_open 0 sg13g2_dlhq_1
xd_load1 yd1 qd VDD 0 sg13g2_buf_4
xd_load2 yd2 qd VDD 0 sg13g2_buf_4

* Latches for the static current, each held in one state
* An operating point may settle in either state of a latch in hold, and a hold state reached in the
* transient takes longer than 100 ns to settle to its leakage. Each hold state is therefore set for
* the operating point on whichever storage node is low, and checked at the end of the transient.
* A node held at VDD would take part of the leakage that the supply carries.
Vdd_d1 VDD_d1 0 {vdd}
Vdd_d0 VDD_d0 0 {vdd}
Vdd_q1 VDD_q1 0 {vdd}
Vdd_q0 VDD_q0 0 {vdd}
xstatic_d1 qs_d1 VDD VDD VDD_d1 0 sg13g2_dlhq_1
xstatic_d0 qs_d0 0 VDD VDD_d0 0 sg13g2_dlhq_1
xstatic_q1 qs_q1 0 0 VDD_q1 0 sg13g2_dlhq_1
xstatic_q0 qs_q0 VDD 0 VDD_q0 0 sg13g2_dlhq_1
.ic v(xstatic_q1.qint_b)=0 v(xstatic_q0.qint)=0

.control
* Stop off the source's edges, because ngspice stalled on an extracted netlist at an edge that fell on the stop time
tran 1p 8.25n 0 5p
let half = v(VDD)[0]/2

* Read the static current at the operating point, with GATE high and D high and low, and with
* GATE low and Q high and low
meas tran open_d1 find i(Vdd_d1) at=0
meas tran open_d0 find i(Vdd_d0) at=0
meas tran hold_q1 find i(Vdd_q1) at=0
meas tran hold_q0 find i(Vdd_q0) at=0
let static_g1_d1_na = -open_d1*1e9
let static_g1_d0_na = -open_d0*1e9
let static_g0_q1_na = -hold_q1*1e9
let static_g0_q0_na = -hold_q0*1e9
echo "static_g1_d1_na = $&static_g1_d1_na"
echo "static_g1_d0_na = $&static_g1_d0_na"

* Print a hold state without a number if the latch did not keep it
let last = length(time) - 1
if v(qs_q1)[last] > half
  echo "static_g0_q1_na = $&static_g0_q1_na"
else
  echo "static_g0_q1_na = "
end
if v(qs_q0)[last] < half
  echo "static_g0_q0_na = $&static_g0_q0_na"
else
  echo "static_g0_q0_na = "
end

* Time Q from the rising edge of GATE at 50% of VDD. Q rises after GATE rises at 3.5 ns and falls
* after it rises at 4.5 ns.
meas tran gate_rise trig v(gate) val=$&half rise=1 td=3.4n targ v(qc) val=$&half rise=1 td=3.4n
meas tran gate_fall trig v(gate) val=$&half rise=1 td=4.4n targ v(qc) val=$&half fall=1 td=4.4n
let delay_gate_rise_ps = gate_rise*1e12
let delay_gate_fall_ps = gate_fall*1e12
let delay_gate_ps = (delay_gate_rise_ps + delay_gate_fall_ps + abs(delay_gate_rise_ps - delay_gate_fall_ps))/2
echo "delay_gate_rise_ps = $&delay_gate_rise_ps"
echo "delay_gate_fall_ps = $&delay_gate_fall_ps"
echo "delay_gate_ps = $&delay_gate_ps"

* Time Q from D, which rises at 3.25 ns and falls at 4.25 ns
meas tran d_rise trig v(d) val=$&half rise=1 td=3.2n targ v(qd) val=$&half rise=1 td=3.2n
meas tran d_fall trig v(d) val=$&half fall=1 td=4.2n targ v(qd) val=$&half fall=1 td=4.2n
let delay_d_rise_ps = d_rise*1e12
let delay_d_fall_ps = d_fall*1e12
let delay_d_ps = (delay_d_rise_ps + delay_d_fall_ps + abs(delay_d_rise_ps - delay_d_fall_ps))/2
echo "delay_d_rise_ps = $&delay_d_rise_ps"
echo "delay_d_fall_ps = $&delay_d_fall_ps"
echo "delay_d_ps = $&delay_d_ps"

* Average the supply currents over two whole periods of Q
* The window opens and closes halfway between a GATE edge and a D edge, where every node has settled.
meas tran clocked avg i(Vdd_clocked) from=3.75n to=7.75n
meas tran clock avg i(Vdd_clock) from=3.75n to=7.75n
let average_ua = -clocked*1e6
let clock_average_ua = -clock*1e6
echo "average_ua = $&average_ua"
echo "clock_average_ua = $&clock_average_ua"
.endc
.end
