* Stand-in plk_cmlbuf_1, cut off in the middle of its first device

.subckt plk_cmlbuf_1 A A_N X X_N VBN VDD VSS
R1 VDD X
B1 X VSS i = {tail_ua*1e-6}*(0.5 +
