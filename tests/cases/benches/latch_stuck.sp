* Stand-in plk_cmllat_1, outputs that never toggle and a clock pair that never leaves transparent

.subckt plk_cmllat_1 D D_N CK CK_N Q Q_N VBN VDD VSS
R1 VDD Q {load}
R2 VDD Q_N {load}
I1 Q VSS {tail_ua*1e-6}
Vcks cks VSS 1
Vcks_n cks_n VSS 0.6
Vtail tail VSS 0.25
.ends
