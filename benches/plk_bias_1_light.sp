plk_bias_1 loop at light load

* Supply ramp, then a 20 mV step down with a 100 ps edge
Vdd VDD 0 pwl(0 0 10n {vdd} 300n {vdd} 300.1n {vdd-0.02})

* One unit tail on VBN, no wire
xdut VBN VDD 0 plk_bias_1
Ert td 0 xdut.rt 0 1
XM1 td VBN 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1

.control
tran 0.02n 600n
let vbn = v(VBN)

* Settle after power-up
meas tran vbn_final avg vbn from=250n to=300n
let deviation = abs(vbn/vbn_final - 1)
meas tran settle when deviation=0.01 cross=last from=0 to=300n
let settle_ns = settle*1e9
echo "settle_ns = $&settle_ns"

* Overshoot after power-up, against the final value
meas tran vbn_peak max vbn from=0 to=300n
let overshoot_pct = 100*(vbn_peak/vbn_final - 1)
echo "overshoot_pct = $&overshoot_pct"

* Ringing after the supply step, as the swing past the final value that follows the first excursion.
* The window opens at the end of the supply edge, because from 300 ns it would take the level before
* the step for the first excursion and the kick through the mirror for a rebound.
meas tran vbn_after avg vbn from=550n to=600n
meas tran step_high max vbn from=300.1n to=600n
meas tran step_low min vbn from=300.1n to=600n
meas tran time_high max_at vbn from=300.1n to=600n
meas tran time_low min_at vbn from=300.1n to=600n
let change_mv = 1000*(vbn_after - vbn_final)
echo "change_mv = $&change_mv"
if step_high - vbn_after > vbn_after - step_low
  let first = step_high - vbn_after
  meas tran rebound min vbn from=$&time_high to=600n
  let ring_pct = 100*(vbn_after - rebound)/first
else
  let first = vbn_after - step_low
  meas tran rebound max vbn from=$&time_low to=600n
  let ring_pct = 100*(rebound - vbn_after)/first
end
let kick_mv = 1000*first
echo "kick_mv = $&kick_mv"
echo "ring_pct = $&ring_pct"
.endc
.end
