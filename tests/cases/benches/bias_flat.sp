* Stand-in plk_bias_1, VBN at its final value from the start

.subckt plk_bias_1 VBN VDD VSS
Vbn VBN VSS 0.2
Vrt rt VSS 0.2
.ends
