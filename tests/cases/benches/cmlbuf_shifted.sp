* Stand-in plk_cmlbuf_1, tail set by chain position

* Shift the outputs down by 10 mV a stage, so a stage reads its place in the chain from its input
* common mode and draws replica_ua times (1 + first + step times the stages before it).
.subckt plk_cmlbuf_1 A A_N X X_N VBN VDD VSS
Bx X 0 v = v(A) - 10m
Bxn X_N 0 v = v(A_N) - 10m
Bt VDD VSS i = {replica_ua*1e-6}*(1 + {first} + {step}*({vdd - 0.15} - (v(A) + v(A_N))/2)/10m)
.ends
