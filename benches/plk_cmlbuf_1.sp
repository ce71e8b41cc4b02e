plk_cmlbuf_1 tail current

Vdd VDD 0 {vdd}
xbias VBN VDD 0 plk_bias_1

* Buffer held in one state, its VSS pin carrying only the tail current
Va A 0 {vdd}
Vb A_N 0 {vdd-0.3}
xdut A A_N X X_N VBN VDD tail plk_cmlbuf_1
Vtail tail 0 0

* Loads of two buffer inputs
xload1 X X_N l1 l1n VBN VDD 0 plk_cmlbuf_1
xload2 X X_N l2 l2n VBN VDD 0 plk_cmlbuf_1

.control
op
let tail_ua = i(Vtail)*1e6
echo "tail_ua = $&tail_ua"
.endc
.end
