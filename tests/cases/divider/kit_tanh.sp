* Stand-in sg13g2_dlhq_1 and sg13g2_inv_1, tanh stages into RC

.subckt sg13g2_inv_1 Y A VDD VSS
Cin A VSS 2f
Bdrive drive VSS v = v(VDD, VSS)*(0.5 - 0.5*tanh((v(A, VSS) - v(VDD, VSS)/2)/20m))
Rout drive Y 1k
Cout Y VSS 10f
.ends

* The store follows D through 1 kohm while GATE is high, and through 2 kohm with GATE at half of VDD.
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
Cin D VSS 2f
Cgate GATE VSS 2f
Bpass store VSS i = (v(store) - v(D))/1k*(0.5 + 0.5*tanh((v(GATE, VSS) - v(VDD, VSS)/2)/20m))
Cstore store VSS 20f
Rkeep store VSS 1g
Bdrive drive VSS v = v(VDD, VSS)*(0.5 + 0.5*tanh((v(store, VSS) - v(VDD, VSS)/2)/20m))
Rout drive Q 1k
Cout Q VSS 10f
.ends
