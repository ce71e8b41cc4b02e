* Stand-in plk_bias_1, fixed VBN

.subckt plk_bias_1 VBN VDD VSS
Vbn VBN VSS {replica_ua/1000}
Vrt rt VSS 0.2
.ends
