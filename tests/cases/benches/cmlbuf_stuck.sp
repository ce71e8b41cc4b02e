* Stand-in plk_cmlbuf_1, outputs that never toggle

.subckt plk_cmlbuf_1 A A_N X X_N VBN VDD VSS
R1 VDD X {load}
R2 VDD X_N {load}
I1 X VSS {tail_ua*1e-6}
.ends
