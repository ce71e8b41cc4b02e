plk_cmlbuf_1_rate highest 1010 rate through a chain of ten plk_cmlbuf_1

.param rate=1
.param bit={1n/rate}

Vdd VDD 0 {vdd}
xbias VBN VDD 0 plk_bias_1

* Ideal CML source, pattern 1010, edges a tenth of a bit
Va n0 0 pulse({vdd} {vdd-0.3} {bit/2} {bit/10} {bit/10} {0.9*bit} {2*bit})
Vb n0_n 0 pulse({vdd-0.3} {vdd} {bit/2} {bit/10} {bit/10} {0.9*bit} {2*bit})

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
* Rates in Gb/s, lowest first
set rates = ( 1 2 3 4 5 6 8 10 12 16 )

* Simulate 16 bits a rate at 25 points a bit, and read the swing over the last 6. The chain starts
* from its operating point and settles within the first ten bits up to the highest rate of the list.
set passing = 0
set broken = 0
foreach rate $rates
  alterparam rate = $rate
  reset
  let bit = 1e-9/$rate
  let step = bit/25
  let stop = 16*bit
  let start = 10*bit
  tran $&step $&stop
  meas tran high max v(n10) from=$&start to=$&stop
  meas tran low min v(n10) from=$&start to=$&stop
  let swing = 1000*(high - low)
  echo "at $rate Gb/s the tenth buffer swings $&swing mV"

  * Stop at the first rate below 250 mV, since a pass above it does not count
  if swing < 250
    set broken = 1
    break
  end
  set passing = $rate
end

* Report a rate only where the list brackets the limit
if $passing = 0
  echo "rate_gbps = "
else
  if $broken = 0
    echo "rate_gbps = "
  else
    echo "rate_gbps = $passing"
  end
end
.endc
.end
