* Stand-in sg13g2_buf_4, output switched at once at half of VDD

.subckt sg13g2_buf_4 X A VDD VSS
Cin A VSS 5f
Bx X VSS v = v(VDD, VSS)*(0.5 + 0.5*tanh((v(A, VSS) - v(VDD, VSS)/2)/10m))
.ends
