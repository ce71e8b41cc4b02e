* Stand-in plk_cmlbuf_1, fully switched

.subckt plk_cmlbuf_1 A A_N X X_N VBN VDD VSS
R1 VDD X {load}
R2 VDD X_N {load}
B1 X_N VSS i = {tail_ua*1e-6}*(0.5 + 0.5*tanh((v(A) - v(A_N))/5m))
B2 X VSS i = {tail_ua*1e-6}*(0.5 - 0.5*tanh((v(A) - v(A_N))/5m))
.ends
