* Stand-in sg13g2_dfrbp_1, a clock pin of 2 fF

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
Cclk CLK VSS 2f
Rq Q VSS 1meg
Rqn Q_N VSS 1meg
.ends
