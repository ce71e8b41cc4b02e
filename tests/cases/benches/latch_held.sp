* Stand-in plk_cmllat_1 in hold with Q high, its tail drain at 0.2 V

.subckt plk_cmllat_1 D D_N CK CK_N Q Q_N VBN VDD VSS
Vtail tail VSS 0.2
Vq Q VSS {vdd}
Vq_n Q_N VSS {vdd-0.3}
.ends
