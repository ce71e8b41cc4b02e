plk_bias_1 unit tail current and VBN settling

* Supply ramp
Vdd VDD 0 pwl(0 0 10n {vdd})

* Bias cell under test
xdut VBN VDD 0 plk_bias_1

* Metal2 on VBN, 200 um at the minimum width of 0.2 um in ten RC sections. The figures come from the
* Metal2 entry of sg13g2_tech.lef in the kit: 0.103 ohm/sq, 1.81e-5 pF/um2 to substrate and
* 4.47e-5 pF/um on each edge, which gives 0.515 ohm/um and 0.093 fF/um.
.param rsection = {20*0.103/0.2}
.param csection = {20*(0.2*1.81e-17 + 2*4.47e-17)}
R1 VBN w1 {rsection}
C1 w1 0 {csection}
R2 w1 w2 {rsection}
C2 w2 0 {csection}
R3 w2 w3 {rsection}
C3 w3 0 {csection}
R4 w3 w4 {rsection}
C4 w4 0 {csection}
R5 w4 w5 {rsection}
C5 w5 0 {csection}
R6 w5 w6 {rsection}
C6 w6 0 {csection}
R7 w6 w7 {rsection}
C7 w7 0 {csection}
R8 w7 w8 {rsection}
C8 w8 0 {csection}
R9 w8 w9 {rsection}
C9 w9 0 {csection}
R10 w9 w10 {rsection}
C10 w10 0 {csection}

* Latch in hold with Q high, on a bias cell of its own so that VBN under test carries the 16 tails alone
xbias_latch vbn_latch VDD 0 plk_bias_1
Vck ck 0 {vdd-0.3}
Vck_n ck_n 0 {vdd}
xlatch VDD VDD ck ck_n q q_n vbn_latch VDD 0 plk_cmllat_1
* Pull Q_N down by 1 uA so that the latch leaves its balanced point for Q high
Ipick q_n 0 1u

* Unit tails along the wire, drains at the latch's tail drain voltage in hold
Ert td 0 xlatch.tail 0 1
XM1 td w1 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM2 td w2 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM3 td w2 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM4 td w3 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM5 td w4 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM6 td w4 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM7 td w5 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM8 td w6 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM9 td w6 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM10 td w7 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM11 td w8 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM12 td w8 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM13 td w9 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM14 td w10 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XM15 td w10 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
Vunit td tu 0
XM16 tu w10 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1

.control
tran 0.1n 400n

* Take the final value of VBN
let vbn = v(VBN)
meas tran vbn_final avg vbn from=350n to=400n

* Find the last exit from the 1% band, timed from the start of the ramp
let deviation = abs(vbn/vbn_final - 1)
meas tran settle when deviation=0.01 cross=last
let settle_ns = settle*1e9
echo "settle_ns = $&settle_ns"

* Read the unit tail current, the latch's tail drain and its state
meas tran tail avg i(Vunit) from=350n to=400n
meas tran latch_tail_v avg v(xlatch.tail) from=350n to=400n
let held = v(q) - v(q_n)
meas tran held_v avg held from=350n to=400n
let latch_held_mv = held_v*1000
echo "latch_held_mv = $&latch_held_mv"
let tail_ua = tail*1e6
echo "tail_ua = $&tail_ua"
.endc
.end
