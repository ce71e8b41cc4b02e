headroom of the plk_cmllat_1 stack and tail currents against the replica

Vdd VDD 0 {vdd}
xbias VBN VDD 0 plk_bias_1

* Input levels
* The hold states are reached in the transient, because an operating point may settle in either state.
Vhigh high 0 {vdd}
Vlow low 0 {vdd-0.3}
Vck_hold ck_hold 0 pwl(0 {vdd} 0.3n {vdd} 0.32n {vdd-0.3})
Vck_hold_n ck_hold_n 0 pwl(0 {vdd-0.3} 0.3n {vdd-0.3} 0.32n {vdd})
Vd_fall d_fall 0 pwl(0 {vdd} 0.6n {vdd} 0.62n {vdd-0.3})
Vd_rise d_rise 0 pwl(0 {vdd-0.3} 0.6n {vdd-0.3} 0.62n {vdd})

* Latches transparent with D high and low, and in hold with Q high and low against D
xd1 high low high low qd1 qd1_n VBN VDD 0 plk_cmllat_1
xd0 low high high low qd0 qd0_n VBN VDD 0 plk_cmllat_1
xh1 d_fall d_rise ck_hold ck_hold_n qh1 qh1_n VBN VDD 0 plk_cmllat_1
xh0 d_rise d_fall ck_hold ck_hold_n qh0 qh0_n VBN VDD 0 plk_cmllat_1

* Copies of the latch tail XM7 and the clock stage tail XM11 in each state
* The VSS pin carries both, so a unit tail on VBN is held at each tail drain instead.
Etail_d1 tail_d1 0 xd1.tail 0 1
Vtail_d1 tail_d1 tail_d1_d 0
XMtail_d1 tail_d1_d VBN 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
Estage_d1 stage_d1 0 xd1.ct 0 1
Vstage_d1 stage_d1 stage_d1_d 0
XMstage_d1 stage_d1_d VBN 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
Etail_d0 tail_d0 0 xd0.tail 0 1
Vtail_d0 tail_d0 tail_d0_d 0
XMtail_d0 tail_d0_d VBN 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
Estage_d0 stage_d0 0 xd0.ct 0 1
Vstage_d0 stage_d0 stage_d0_d 0
XMstage_d0 stage_d0_d VBN 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
Etail_h1 tail_h1 0 xh1.tail 0 1
Vtail_h1 tail_h1 tail_h1_d 0
XMtail_h1 tail_h1_d VBN 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
Estage_h1 stage_h1 0 xh1.ct 0 1
Vstage_h1 stage_h1 stage_h1_d 0
XMstage_h1 stage_h1_d VBN 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
Etail_h0 tail_h0 0 xh0.tail 0 1
Vtail_h0 tail_h0 tail_h0_d 0
XMtail_h0 tail_h0_d VBN 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
Estage_h0 stage_h0 0 xh0.ct 0 1
Vstage_h0 stage_h0 stage_h0_d 0
XMstage_h0 stage_h0_d VBN 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1

* Copy of the replica tail, its drain at the replica tail drain (rt)
Ert rt 0 xbias.rt 0 1
Vrep rt rt_d 0
XMrep rt_d VBN 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1

* Two-device cells on the same VBN, each VSS pin through a 0 V source to read its tail
xbuf high low xb xb_n VBN VDD sbuf plk_cmlbuf_1
Vbuf sbuf 0 0
xc2d1 VDD xc1 xc1_n VBN VDD sc1 plk_c2d_1
Vc2d1 sc1 0 0
xc2d0 0 xc0 xc0_n VBN VDD sc0 plk_c2d_1
Vc2d0 sc0 0 0
xd2c1 high low xa1 VBN VDD sa1 plk_d2c_1
Vd2c1 sa1 0 0
xd2c0 low high xa0 VBN VDD sa0 plk_d2c_1
Vd2c0 sa0 0 0

.control
tran 10p 2n
let last = length(time) - 1

* Take the least drain-source voltage of each latch position at the end, where each state has
* settled, over the states in which the position conducts
* The data pair conducts while transparent and the quad in hold. Both halves are taken, so the
* half that carries the current sets the figure.
let data = vector(4)
let data[0] = v(qd1)[last] - v(xd1.sd)[last]
let data[1] = v(qd1_n)[last] - v(xd1.sd)[last]
let data[2] = v(qd0)[last] - v(xd0.sd)[last]
let data[3] = v(qd0_n)[last] - v(xd0.sd)[last]
let data_pair_vds_mv = vecmin(data)*1000
echo "data_pair_vds_mv = $&data_pair_vds_mv"
let quad = vector(4)
let quad[0] = v(qh1)[last] - v(xh1.sq)[last]
let quad[1] = v(qh1_n)[last] - v(xh1.sq)[last]
let quad[2] = v(qh0)[last] - v(xh0.sq)[last]
let quad[3] = v(qh0_n)[last] - v(xh0.sq)[last]
let quad_vds_mv = vecmin(quad)*1000
echo "quad_vds_mv = $&quad_vds_mv"
let clock = vector(4)
let clock[0] = v(xd1.sd)[last] - v(xd1.tail)[last]
let clock[1] = v(xd0.sd)[last] - v(xd0.tail)[last]
let clock[2] = v(xh1.sq)[last] - v(xh1.tail)[last]
let clock[3] = v(xh0.sq)[last] - v(xh0.tail)[last]
let clock_pair_vds_mv = vecmin(clock)*1000
echo "clock_pair_vds_mv = $&clock_pair_vds_mv"
let tail = vector(4)
let tail[0] = v(xd1.tail)[last]
let tail[1] = v(xd0.tail)[last]
let tail[2] = v(xh1.tail)[last]
let tail[3] = v(xh0.tail)[last]
let tail_vds_mv = vecmin(tail)*1000
echo "tail_vds_mv = $&tail_vds_mv"

* Take the clock stage over all four states
let stage = vector(8)
let stage[0] = v(xd1.cks)[last] - v(xd1.cs)[last]
let stage[1] = v(xd1.cks_n)[last] - v(xd1.cs)[last]
let stage[2] = v(xd0.cks)[last] - v(xd0.cs)[last]
let stage[3] = v(xd0.cks_n)[last] - v(xd0.cs)[last]
let stage[4] = v(xh1.cks)[last] - v(xh1.cs)[last]
let stage[5] = v(xh1.cks_n)[last] - v(xh1.cs)[last]
let stage[6] = v(xh0.cks)[last] - v(xh0.cs)[last]
let stage[7] = v(xh0.cks_n)[last] - v(xh0.cs)[last]
let stage_pair_vds_mv = vecmin(stage)*1000
echo "stage_pair_vds_mv = $&stage_pair_vds_mv"
let series = vector(4)
let series[0] = v(xd1.cs)[last] - v(xd1.ct)[last]
let series[1] = v(xd0.cs)[last] - v(xd0.ct)[last]
let series[2] = v(xh1.cs)[last] - v(xh1.ct)[last]
let series[3] = v(xh0.cs)[last] - v(xh0.ct)[last]
let series_vds_mv = vecmin(series)*1000
echo "series_vds_mv = $&series_vds_mv"
let stage_tail = vector(4)
let stage_tail[0] = v(xd1.ct)[last]
let stage_tail[1] = v(xd0.ct)[last]
let stage_tail[2] = v(xh1.ct)[last]
let stage_tail[3] = v(xh0.ct)[last]
let stage_tail_vds_mv = vecmin(stage_tail)*1000
echo "stage_tail_vds_mv = $&stage_tail_vds_mv"

* Compare every tail with the replica, signed, in percent
* A replica that carries no current leaves every tail figure without a number.
let replica = i(Vrep)[last]
let replica_ua = replica*1e6
echo "replica_ua = $&replica_ua"
if replica > 0
  let latch_tail_d1_pct = (i(Vtail_d1)[last]/replica - 1)*100
  let latch_tail_d0_pct = (i(Vtail_d0)[last]/replica - 1)*100
  let latch_tail_q1_pct = (i(Vtail_h1)[last]/replica - 1)*100
  let latch_tail_q0_pct = (i(Vtail_h0)[last]/replica - 1)*100
  let stage_tail_d1_pct = (i(Vstage_d1)[last]/replica - 1)*100
  let stage_tail_d0_pct = (i(Vstage_d0)[last]/replica - 1)*100
  let stage_tail_q1_pct = (i(Vstage_h1)[last]/replica - 1)*100
  let stage_tail_q0_pct = (i(Vstage_h0)[last]/replica - 1)*100
  let buffer_tail_pct = (i(Vbuf)[last]/replica - 1)*100
  let c2d_tail_a1_pct = (i(Vc2d1)[last]/replica - 1)*100
  let c2d_tail_a0_pct = (i(Vc2d0)[last]/replica - 1)*100
  let d2c_tail_a1_pct = (i(Vd2c1)[last]/replica - 1)*100
  let d2c_tail_a0_pct = (i(Vd2c0)[last]/replica - 1)*100
  echo "latch_tail_d1_pct = $&latch_tail_d1_pct"
  echo "latch_tail_d0_pct = $&latch_tail_d0_pct"
  echo "latch_tail_q1_pct = $&latch_tail_q1_pct"
  echo "latch_tail_q0_pct = $&latch_tail_q0_pct"
  echo "stage_tail_d1_pct = $&stage_tail_d1_pct"
  echo "stage_tail_d0_pct = $&stage_tail_d0_pct"
  echo "stage_tail_q1_pct = $&stage_tail_q1_pct"
  echo "stage_tail_q0_pct = $&stage_tail_q0_pct"
  echo "buffer_tail_pct = $&buffer_tail_pct"
  echo "c2d_tail_a1_pct = $&c2d_tail_a1_pct"
  echo "c2d_tail_a0_pct = $&c2d_tail_a0_pct"
  echo "d2c_tail_a1_pct = $&d2c_tail_a1_pct"
  echo "d2c_tail_a0_pct = $&d2c_tail_a0_pct"

  * Report the largest deviation of each cell, both latch tails together
  let latch = vector(8)
  let latch[0] = latch_tail_d1_pct
  let latch[1] = latch_tail_d0_pct
  let latch[2] = latch_tail_q1_pct
  let latch[3] = latch_tail_q0_pct
  let latch[4] = stage_tail_d1_pct
  let latch[5] = stage_tail_d0_pct
  let latch[6] = stage_tail_q1_pct
  let latch[7] = stage_tail_q0_pct
  let latch_tail_match_pct = vecmax(abs(latch))
  echo "latch_tail_match_pct = $&latch_tail_match_pct"
  let buffer_tail_match_pct = abs(buffer_tail_pct)
  echo "buffer_tail_match_pct = $&buffer_tail_match_pct"
  let c2d = vector(2)
  let c2d[0] = c2d_tail_a1_pct
  let c2d[1] = c2d_tail_a0_pct
  let c2d_tail_match_pct = vecmax(abs(c2d))
  echo "c2d_tail_match_pct = $&c2d_tail_match_pct"
  let d2c = vector(2)
  let d2c[0] = d2c_tail_a1_pct
  let d2c[1] = d2c_tail_a0_pct
  let d2c_tail_match_pct = vecmax(abs(d2c))
  echo "d2c_tail_match_pct = $&d2c_tail_match_pct"
else
  foreach name latch_tail_d1_pct latch_tail_d0_pct latch_tail_q1_pct latch_tail_q0_pct stage_tail_d1_pct stage_tail_d0_pct stage_tail_q1_pct stage_tail_q0_pct buffer_tail_pct c2d_tail_a1_pct c2d_tail_a0_pct d2c_tail_a1_pct d2c_tail_a0_pct latch_tail_match_pct buffer_tail_match_pct c2d_tail_match_pct d2c_tail_match_pct
    echo "$name = "
  end
end
.endc
.end
