sg13g2_dlhq_1_divider self-oscillation and highest input clock of two sg13g2_dlhq_1

.param clock=1
.param period={1n/clock}
.param held=1

Vdd VDD 0 {vdd}

* Ideal clock into the kit's buffer, and its complement
* With held at 1 the source sits at half of VDD, so that the buffer barely fights the hold below.
Vin in 0 pulse({held ? vdd/2 : 0} {held ? vdd/2 : vdd} {period/2} {period/10} {period/10} {0.4*period} {period})
xdrive ck in VDD 0 sg13g2_buf_4
xinvert ck_n ck VDD 0 sg13g2_inv_1

* Clock hold for the self-oscillation run
* Both clock nets are tied to half of VDD through a small resistor, which overrides the buffer and the inverter.
Vhalf half 0 {vdd/2}
Rhold ck half {held ? 0.1 : 1e12}
Rhold_n ck_n half {held ? 0.1 : 1e12}

* Divider, latch 2 on the inverted clock
xlat1 q1 d1 ck VDD 0 sg13g2_dlhq_1
xlat2 q2 q1 ck_n VDD 0 sg13g2_dlhq_1
xfeed d1 q2 VDD 0 sg13g2_inv_1

* Output load, one kit gate input
xout out q2 VDD 0 sg13g2_buf_4

* Start kick
Ikick q1 0 pulse(0 100u 100p 10p 10p 100p 1)

.control
set wr_singlescale
set wr_vecnames
save v(q2) v(ck) v(VDD)

* Run with the clock held
* Run to 40 ns, because this ring runs near 0.5 GHz at slow and the window from 20 ns must hold at least
* two whole periods. Stop off the source's edges, because ngspice stalled on an extracted netlist at an
* edge that fell on the stop time.
tran 2p 40.25n
wrdata divider_sof.txt v(q2) v(VDD)

* Clock the divider at each rate, lowest first
* Each run holds 16 input periods at 25 points a period, and divider.py judges the last 8. The stop
* falls a quarter period later, off the source's edges.
set clocks = ( 1 2 3 4 5 6 8 10 12 )
alterparam held = 0
foreach clock $clocks
  alterparam clock = $clock
  reset
  let period = 1e-9/$clock
  let step = period/25
  let stop = 16.25*period
  echo "clocking the divider at $clock GHz"
  tran $&step $&stop
  wrdata divider_{$clock}ghz.txt v(ck) v(q2) v(VDD)
end
.endc
.end
