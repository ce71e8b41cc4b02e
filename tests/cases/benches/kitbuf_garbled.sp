* Stand-in sg13g2_buf_4, cut off before its end

.subckt sg13g2_buf_4 X A VDD VSS
Cin A VSS 5f
Bup VDD X i = (v(A, VSS) > v(VDD, VSS)/2 ? v(VDD, X)/1k
