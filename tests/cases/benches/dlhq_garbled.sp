* Stand-in sg13g2_dlhq_1, cut off in the middle of its first device

.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
Cd D VSS 2f
Bup VDD Q i = (0.5 + 0.5*tanh((v(D, VSS) - v(VDD, VSS)/2)/1m)*v(VDD, Q)/
