* Stand-ins plk_cmlbuf_1, plk_c2d_1 and plk_d2c_1, each drawing a set current from VDD to VSS in each input state

.subckt plk_cmlbuf_1 A A_N X X_N VBN VDD VSS
R1 VDD X 1k
R2 VDD X_N 1k
Bt VDD VSS i = buffer_ua*1e-6
.ends

.subckt plk_c2d_1 A X X_N VBN VDD VSS
R1 VDD X 1k
R2 VDD X_N 1k
Bt VDD VSS i = 1e-6*(c2d_a0_ua + (c2d_a1_ua - c2d_a0_ua)*(0.5 + 0.5*tanh((v(A, VSS) - v(VDD, VSS)/2)/5m)))
.ends

.subckt plk_d2c_1 A A_N X VBN VDD VSS
R1 VDD X 1k
Bt VDD VSS i = 1e-6*(d2c_a0_ua + (d2c_a1_ua - d2c_a0_ua)*(0.5 + 0.5*tanh((v(A) - v(A_N))/5m)))
.ends
