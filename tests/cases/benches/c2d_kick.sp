* Stand-in plk_c2d_1 as c2d_rc.sp, with a capacitor into X from the inverse of A, which kicks X past its
* settled level at the start of each edge, as the gate-drain capacitance of the pair does

.subckt plk_c2d_1 A X X_N VBN VDD VSS
R1 VDD X {load}
R2 VDD X_N {load}
C1 X 0 {cap}
C2 X_N 0 {cap}
Binverse inverse VSS v = v(VDD, VSS) - v(A, VSS)
Ckick inverse X {kick}
B1 X_N VSS i = {tail_ua*1e-6}*(0.5 + 0.5*tanh((v(A, VSS) - v(VDD, VSS)/2)/5m))
B2 X VSS i = {tail_ua*1e-6}*(0.5 - 0.5*tanh((v(A, VSS) - v(VDD, VSS)/2)/5m))
.ends
