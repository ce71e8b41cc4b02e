* Stand-in plk_c2d_1, 200 uA switched into 1.5 kohm, so it swings 300 mV whatever the test sets

.subckt plk_c2d_1 A X X_N VBN VDD VSS
R1 VDD X 1.5k
R2 VDD X_N 1.5k
B1 X_N VSS i = 200u*(0.5 + 0.5*tanh((v(A, VSS) - v(VDD, VSS)/2)/20m))
B2 X VSS i = 200u*(0.5 - 0.5*tanh((v(A, VSS) - v(VDD, VSS)/2)/20m))
.ends
