divider self-oscillation and highest input clock of two plk_cmllat_1

.param swing=0
.param clock=1
.param period={1n/clock}

Vdd VDD 0 {vdd}
xbias VBN VDD 0 plk_bias_1

* Ideal CML clock into the clock buffer
* With swing at zero, A and A_N both sit at VDD and the buffer holds CK and CK_N at its common mode.
Va a 0 pulse({vdd} {vdd-swing} {period/2} {period/10} {period/10} {0.4*period} {period})
Vb a_n 0 pulse({vdd-swing} {vdd} {period/2} {period/10} {period/10} {0.4*period} {period})
xclock a a_n ck ck_n VBN VDD 0 plk_cmlbuf_1

* Divider, latch 2 clocked on the swapped pair
xlat1 q2_n q2 ck ck_n q1 q1_n VBN VDD 0 plk_cmllat_1
xlat2 q1 q1_n ck_n ck q2 q2_n VBN VDD 0 plk_cmllat_1

* Output buffer
xout q2 q2_n out out_n VBN VDD 0 plk_cmlbuf_1

* Start kick
* The operating point is balanced, so a short pull on Q of latch 1 starts the ring.
Ikick q1 0 pulse(0 100u 100p 10p 10p 100p 1)

.control
set wr_singlescale
set wr_vecnames
save v(q2) v(q2_n) v(ck) v(ck_n)

* Run the self-oscillation
* Stop off the source's edges, because ngspice stalled on an extracted netlist at an edge that fell on the stop time.
* A 5 ps step holds the ring near 1 GHz to 0.01%: a 10 ps step read 0.91194 GHz and 243.80 mV at typ on the
* schematic, against 0.91193 GHz and 243.85 mV at 2 ps.
tran 5p 25.25n
wrdata divider_sof.txt v(q2) v(q2_n)

* Clock the divider at each rate, lowest first
* Each run holds 16 input periods at 25 points a period, and divider.py judges the last 8. The stop
* falls a quarter period later, off the source's edges.
set clocks = ( 1 2 3 4 5 6 8 10 12 )
alterparam swing = 0.3
foreach clock $clocks
  alterparam clock = $clock
  reset
  let period = 1e-9/$clock
  let step = period/25
  let stop = 16.25*period
  tran $&step $&stop
  wrdata divider_{$clock}ghz.txt v(ck) v(ck_n) v(q2) v(q2_n)

  * Read the swing over the last 8 periods
  * The window is set again here, because tran leaves the vectors above in the previous plot.
  let end = 16.25e-9/$clock
  let start = end - 8e-9/$clock
  meas tran high max v(q2) from=$&start to=$&end
  meas tran low min v(q2) from=$&start to=$&end
  let swing = 1000*(high - low)
  echo "at $clock GHz Q swings $&swing mV"

  * Stop at the first clock under 250 mV, since divider.py counts no clock above it
  if swing < 250
    break
  end
end
.endc
.end
