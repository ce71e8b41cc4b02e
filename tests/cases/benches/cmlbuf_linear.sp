* Stand-in plk_cmlbuf_1, a pair with a set transconductance

* Each half carries tail_ua/2 (1 + tanh(gm_pair vid / tail)), so the differential gain at balance is gm_pair load.
.subckt plk_cmlbuf_1 A A_N X X_N VBN VDD VSS
R1 VDD X {load}
R2 VDD X_N {load}
B1 X_N VSS i = {tail_ua*1e-6}*(0.5 + 0.5*tanh({gm_pair}*(v(A) - v(A_N))/({tail_ua*1e-6})))
B2 X VSS i = {tail_ua*1e-6}*(0.5 - 0.5*tanh({gm_pair}*(v(A) - v(A_N))/({tail_ua*1e-6})))
.ends
