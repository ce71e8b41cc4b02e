* Stand-in plk_cmllat_1, cut off in the middle of its first device

.subckt plk_cmllat_1 D D_N CK CK_N Q Q_N VBN VDD VSS
R1 VDD Q
Bdata Q VSS i = {tail_ua*1e-6}*(0.5 -
