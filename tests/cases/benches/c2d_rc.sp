* Stand-in plk_c2d_1, tail switched at half of VDD into load and cap on each output

.subckt plk_c2d_1 A X X_N VBN VDD VSS
R1 VDD X {load}
R2 VDD X_N {load}
C1 X 0 {cap}
C2 X_N 0 {cap}
B1 X_N VSS i = {tail_ua*1e-6}*(0.5 + 0.5*tanh((v(A, VSS) - v(VDD, VSS)/2)/5m))
B2 X VSS i = {tail_ua*1e-6}*(0.5 - 0.5*tanh((v(A, VSS) - v(VDD, VSS)/2)/5m))
.ends
