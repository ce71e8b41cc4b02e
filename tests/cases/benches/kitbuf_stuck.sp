* Stand-in sg13g2_buf_4, output held low

.subckt sg13g2_buf_4 X A VDD VSS
Cin A VSS 5f
Rx X VSS 1k
Rleak VDD VSS 1g
.ends
