plk_cmllat_1 tail current, swing, regeneration and delays

Vdd VDD 0 {vdd}
xbias VBN VDD 0 plk_bias_1

* Latch for D to Q and for the tail, transparent with D low at the operating point, then in hold
* with Q low and D high. Its supply is its own, so that its current is read without the rest of the bench.
Vdd_held VDD_held 0 {vdd}
Vck_held ck_held 0 pwl(0 {vdd} 2n {vdd} 2.02n {vdd-0.3})
Vck_held_n ck_held_n 0 pwl(0 {vdd-0.3} 2n {vdd-0.3} 2.02n {vdd})
Vd_ideal d_ideal 0 pwl(0 {vdd-0.3} 0.5n {vdd-0.3} 0.52n {vdd} 1.5n {vdd} 1.52n {vdd-0.3} 2.5n {vdd-0.3} 2.52n {vdd})
Vd_ideal_n d_ideal_n 0 pwl(0 {vdd} 0.5n {vdd} 0.52n {vdd-0.3} 1.5n {vdd-0.3} 1.52n {vdd} 2.5n {vdd} 2.52n {vdd-0.3})
xd_drive d_ideal d_ideal_n D D_N VBN VDD 0 plk_cmlbuf_1
xheld D D_N ck_held ck_held_n QD QD_N VBN VDD_held 0 plk_cmllat_1
xd_load1 QD QD_N dl1 dl1_n VBN VDD 0 plk_cmlbuf_1
xd_load2 QD QD_N dl2 dl2_n VBN VDD 0 plk_cmlbuf_1

* Copy of the latch tail XM7. The VSS pin also carries the clock stage's tail, so a unit tail of the
* same size is placed on VBN with its drain held at the latch's tail drain.
Ecopy copy 0 xheld.tail 0 1
Vcopy copy copy_d 0
XMcopy copy_d VBN 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1

* Regeneration, one latch for each sign of the start
* D sits at the common mode, and a 20 mV source across Q and Q_N is switched out as the gates of
* the clock pair cross, so that the latch enters hold from that difference.
Vbalance balance 0 {vdd-0.15}
Vregen_ck regen_ck 0 pwl(0 {vdd} 0.25n {vdd} 0.27n {vdd-0.3})
Vregen_ck_n regen_ck_n 0 pwl(0 {vdd-0.3} 0.25n {vdd-0.3} 0.27n {vdd})
xregen_clock regen_ck regen_ck_n CKR CKR_N VBN VDD 0 plk_cmlbuf_1
xup balance balance CKR CKR_N QU QU_N VBN VDD 0 plk_cmllat_1
Bup QU QU_N i = (v(QU, QU_N) - 20m)*(0.5 + 0.5*tanh((v(xup.cks) - v(xup.cks_n))/20m))
xup_load1 QU QU_N ul1 ul1_n VBN VDD 0 plk_cmlbuf_1
xup_load2 QU QU_N ul2 ul2_n VBN VDD 0 plk_cmlbuf_1
xdown balance balance CKR CKR_N QW QW_N VBN VDD 0 plk_cmllat_1
Bdown QW QW_N i = (v(QW, QW_N) + 20m)*(0.5 + 0.5*tanh((v(xdown.cks) - v(xdown.cks_n))/20m))
xdown_load1 QW QW_N wl1 wl1_n VBN VDD 0 plk_cmlbuf_1
xdown_load2 QW QW_N wl2 wl2_n VBN VDD 0 plk_cmlbuf_1

* Swing on a bias cell of its own, so that its edges do not reach the rest through VBN
xbias_swing vbn_swing VDD 0 plk_bias_1

* Kit sources, a 1 GHz clock for three periods and D low for one bit, halfway through a low phase
* The edges take 31 ps from rail to rail, which is 18.6 ps from 20 to 80%, the smallest slew of the
* kit's Liberty grid. Both start high, so that the latch is transparent at the operating point.
Vck_in ck_in 0 pulse({vdd} 0 0.5n 31p 31p 469p 1n 3)
Vd_in d_in 0 pulse({vdd} 0 1.75n 31p 31p 969p 2n 1)

* Each input through plk_c2d_1 and four buffers
xck_kit ck_cmos ck_in VDD 0 sg13g2_buf_4
xck_c2d ck_cmos c0 c0_n vbn_swing VDD 0 plk_c2d_1
xc1 c0 c0_n c1 c1_n vbn_swing VDD 0 plk_cmlbuf_1
xc2 c1 c1_n c2 c2_n vbn_swing VDD 0 plk_cmlbuf_1
xc3 c2 c2_n c3 c3_n vbn_swing VDD 0 plk_cmlbuf_1
xc4 c3 c3_n CK CK_N vbn_swing VDD 0 plk_cmlbuf_1
xd_kit d_cmos d_in VDD 0 sg13g2_buf_4
xd_c2d d_cmos e0 e0_n vbn_swing VDD 0 plk_c2d_1
xe1 e0 e0_n e1 e1_n vbn_swing VDD 0 plk_cmlbuf_1
xe2 e1 e1_n e2 e2_n vbn_swing VDD 0 plk_cmlbuf_1
xe3 e2 e2_n e3 e3_n vbn_swing VDD 0 plk_cmlbuf_1
xe4 e3 e3_n DS DS_N vbn_swing VDD 0 plk_cmlbuf_1

* Latch for the swing and the CK to Q delay, two buffer inputs on each output
xswing DS DS_N CK CK_N Q Q_N vbn_swing VDD 0 plk_cmllat_1
xload1 Q Q_N l1 l1_n vbn_swing VDD 0 plk_cmlbuf_1
xload2 Q Q_N l2 l2_n vbn_swing VDD 0 plk_cmlbuf_1

.control
* Every source is still from 3.1 ns, so the step can grow while the regenerating latches hold
tran 2p 10.75n 0 10p

* Read the transparent state at the operating point and the hold state after it has settled
meas tran open_tail find i(Vcopy) at=0
meas tran open_supply find i(Vdd_held) at=0
meas tran hold_tail avg i(Vcopy) from=3n to=3.5n
meas tran hold_supply avg i(Vdd_held) from=3n to=3.5n
let tail_ua = open_tail*1e6
let supply_ua = -open_supply*1e6
echo "tail_ua = $&tail_ua"
echo "supply_ua = $&supply_ua"
let tail_ua = hold_tail*1e6
let supply_ua = -hold_supply*1e6
echo "tail_ua = $&tail_ua"
echo "supply_ua = $&supply_ua"

* Time Q from D, which rises at 0.5 ns and falls at 1.5 ns, with the latch transparent
meas tran d_high avg v(D) from=1.35n to=1.45n
meas tran d_low avg v(D) from=0.35n to=0.45n
meas tran qd_high avg v(QD) from=1.35n to=1.45n
meas tran qd_low avg v(QD) from=0.35n to=0.45n
let d_middle = (d_high + d_low)/2
let qd_middle = (qd_high + qd_low)/2
meas tran d_rise trig v(D) val=$&d_middle rise=1 td=0.45n targ v(QD) val=$&qd_middle rise=1 td=0.45n
meas tran d_fall trig v(D) val=$&d_middle fall=1 td=1.45n targ v(QD) val=$&qd_middle fall=1 td=1.45n
let delay_d_rise_ps = d_rise*1e12
let delay_d_fall_ps = d_fall*1e12
let delay_d_ps = (delay_d_rise_ps + delay_d_fall_ps + abs(delay_d_rise_ps - delay_d_fall_ps))/2
echo "delay_d_rise_ps = $&delay_d_rise_ps"
echo "delay_d_fall_ps = $&delay_d_fall_ps"
echo "delay_d_ps = $&delay_d_ps"

* Report the swing latch's peak to peak over one whole period of Q, as the swing row reads it
meas tran peak max v(Q) from=1.9n to=3.9n
meas tran trough min v(Q) from=1.9n to=3.9n
let swing_mv = (peak - trough)*1000
echo "swing_mv = $&swing_mv"

* Find the edges of Q and the rising edges of CK that start them
let q_rough = (peak + trough)/2
meas tran q_fall when v(Q)=$&q_rough fall=1 td=1.9n
meas tran q_rise when v(Q)=$&q_rough rise=1 td=1.9n
meas tran ck_peak max v(CK) from=1.9n to=3.9n
meas tran ck_trough min v(CK) from=1.9n to=3.9n
let ck_rough = (ck_peak + ck_trough)/2
let before_fall = q_fall - 400p
let before_rise = q_rise - 400p
meas tran open_fall when v(CK)=$&ck_rough rise=1 td=$&before_fall
meas tran open_rise when v(CK)=$&ck_rough rise=1 td=$&before_rise

* Take the settled levels of Q at the end of the hold before each edge, after the kick of the D
* edge and before that of the CK edge, and those of CK at the end of a low and a high phase
let high_from = open_fall - 150p
let high_to = open_fall - 50p
let low_from = open_rise - 150p
let low_to = open_rise - 50p
let ck_from = open_fall + 300p
let ck_to = open_fall + 400p
meas tran q_high avg v(Q) from=$&high_from to=$&high_to
meas tran q_low avg v(Q) from=$&low_from to=$&low_to
meas tran ck_low avg v(CK) from=$&high_from to=$&high_to
meas tran ck_high avg v(CK) from=$&ck_from to=$&ck_to
let settled_mv = (q_high - q_low)*1000
echo "settled_mv = $&settled_mv"

* Time both edges of Q from the middle of CK to the middle of Q
let ck_middle = (ck_high + ck_low)/2
let q_middle = (q_high + q_low)/2
meas tran ck_fall trig v(CK) val=$&ck_middle rise=1 td=$&before_fall targ v(Q) val=$&q_middle fall=1 td=$&before_fall
meas tran ck_rise trig v(CK) val=$&ck_middle rise=1 td=$&before_rise targ v(Q) val=$&q_middle rise=1 td=$&before_rise
let delay_ck_rise_ps = ck_rise*1e12
let delay_ck_fall_ps = ck_fall*1e12
let delay_ck_ps = (delay_ck_rise_ps + delay_ck_fall_ps + abs(delay_ck_rise_ps - delay_ck_fall_ps))/2
echo "delay_ck_rise_ps = $&delay_ck_rise_ps"
echo "delay_ck_fall_ps = $&delay_ck_fall_ps"
echo "delay_ck_ps = $&delay_ck_ps"

* Find where each regenerating latch enters hold, and the difference it starts from
let open_up = v(xup.cks) - v(xup.cks_n)
let open_down = v(xdown.cks) - v(xdown.cks_n)
let gap_up = v(QU) - v(QU_N)
let gap_down = v(QW_N) - v(QW)
meas tran hold_up when open_up=0 fall=1
meas tran hold_down when open_down=0 fall=1
meas tran start_up find gap_up at=$&hold_up
meas tran start_down find gap_down at=$&hold_down
let regen_start_mv = start_up*1000
echo "regen_start_mv = $&regen_start_mv"
let regen_start_mv = start_down*1000
echo "regen_start_mv = $&regen_start_mv"

* Take Q 10 ns into each hold
let read_up = hold_up + 10n
let read_down = hold_down + 10n
meas tran q_up find v(QU) at=$&read_up
meas tran q_down find v(QW) at=$&read_down
let regen_mv = (q_up - q_down)*1000
echo "regen_mv = $&regen_mv"
.endc
.end
