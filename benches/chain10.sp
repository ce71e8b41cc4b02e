chain10 swing at the tenth plk_cmlbuf_1 and tail match

Vdd VDD 0 {vdd}
xbias VBN VDD 0 plk_bias_1

* Ideal CML source at 1 Gb/s, pattern 1010
Va n0 0 pulse({vdd} {vdd-0.3} 0.5n 20p 20p 0.98n 2n)
Vb n0_n 0 pulse({vdd-0.3} {vdd} 0.5n 20p 20p 0.98n 2n)

* Ten buffers, each VSS pin through its own 0 V source to read the tail current
x1 n0 n0_n n1 n1_n VBN VDD s1 plk_cmlbuf_1
Vs1 s1 0 0
x2 n1 n1_n n2 n2_n VBN VDD s2 plk_cmlbuf_1
Vs2 s2 0 0
x3 n2 n2_n n3 n3_n VBN VDD s3 plk_cmlbuf_1
Vs3 s3 0 0
x4 n3 n3_n n4 n4_n VBN VDD s4 plk_cmlbuf_1
Vs4 s4 0 0
x5 n4 n4_n n5 n5_n VBN VDD s5 plk_cmlbuf_1
Vs5 s5 0 0
x6 n5 n5_n n6 n6_n VBN VDD s6 plk_cmlbuf_1
Vs6 s6 0 0
x7 n6 n6_n n7 n7_n VBN VDD s7 plk_cmlbuf_1
Vs7 s7 0 0
x8 n7 n7_n n8 n8_n VBN VDD s8 plk_cmlbuf_1
Vs8 s8 0 0
x9 n8 n8_n n9 n9_n VBN VDD s9 plk_cmlbuf_1
Vs9 s9 0 0
x10 n9 n9_n n10 n10_n VBN VDD s10 plk_cmlbuf_1
Vs10 s10 0 0

* Two buffer inputs on the tenth output
xload1 n10 n10_n o1 o1_n VBN VDD 0 plk_cmlbuf_1
xload2 n10 n10_n o2 o2_n VBN VDD 0 plk_cmlbuf_1

* Copy of the replica tail. The replica tail cannot be read through a source inside the cell, so
* a unit tail of the same size is placed on VBN with its drain held at the replica tail drain (rt).
* Its current equals the replica's wherever the two devices match.
Ert rt 0 xbias.rt 0 1
Vrep rt rd 0
XMrep rd VBN 0 0 sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1

.control
tran 5p 20n

* Measure the settled swing over the last five bits
meas tran high max v(n10) from=10n to=20n
meas tran low min v(n10) from=10n to=20n
let swing_mv = (high - low)*1000
echo "swing_mv = $&swing_mv"

* Compare every tail with the replica over the same window. The worst starts from the first tail,
* not from 0, so that a replica reading of zero leaves no figure instead of a perfect match.
meas tran replica avg i(Vrep) from=10n to=20n
meas tran tail1 avg i(Vs1) from=10n to=20n
let worst = abs(tail1/replica - 1)*100
meas tran tail2 avg i(Vs2) from=10n to=20n
let deviation = abs(tail2/replica - 1)*100
if deviation > worst
  let worst = deviation
end
meas tran tail3 avg i(Vs3) from=10n to=20n
let deviation = abs(tail3/replica - 1)*100
if deviation > worst
  let worst = deviation
end
meas tran tail4 avg i(Vs4) from=10n to=20n
let deviation = abs(tail4/replica - 1)*100
if deviation > worst
  let worst = deviation
end
meas tran tail5 avg i(Vs5) from=10n to=20n
let deviation = abs(tail5/replica - 1)*100
if deviation > worst
  let worst = deviation
end
meas tran tail6 avg i(Vs6) from=10n to=20n
let deviation = abs(tail6/replica - 1)*100
if deviation > worst
  let worst = deviation
end
meas tran tail7 avg i(Vs7) from=10n to=20n
let deviation = abs(tail7/replica - 1)*100
if deviation > worst
  let worst = deviation
end
meas tran tail8 avg i(Vs8) from=10n to=20n
let deviation = abs(tail8/replica - 1)*100
if deviation > worst
  let worst = deviation
end
meas tran tail9 avg i(Vs9) from=10n to=20n
let deviation = abs(tail9/replica - 1)*100
if deviation > worst
  let worst = deviation
end
meas tran tail10 avg i(Vs10) from=10n to=20n
let deviation = abs(tail10/replica - 1)*100
if deviation > worst
  let worst = deviation
end
let tail_match_pct = worst
echo "tail_match_pct = $&tail_match_pct"
.endc
.end
