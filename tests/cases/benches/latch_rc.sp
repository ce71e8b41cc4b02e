* Stand-in plk_cmllat_1, switched currents into load and cap on each output

* The clock stage switches where CK crosses CK_N. While transparent the data pair steers the whole
* current; in hold the quad carries latch_ua/2 plus quad_gm/2 times the difference of Q and Q_N on
* each side, clipped to latch_ua, so that a small difference grows as
* exp(t (quad_gm latch_load - 1)/(latch_load latch_cap)).
* Parameters are written bare, because ngspice pastes a braced expression into a B source
* without parentheses.
.subckt plk_cmllat_1 D D_N CK CK_N Q Q_N VBN VDD VSS
R1 VDD Q {latch_load}
R2 VDD Q_N {latch_load}
C1 Q VSS {latch_cap}
C2 Q_N VSS {latch_cap}
Bcks cks VSS v = 0.8 + 0.2*tanh((v(CK) - v(CK_N))/5m)
Bcks_n cks_n VSS v = 0.8 - 0.2*tanh((v(CK) - v(CK_N))/5m)
Bopen open VSS v = 0.5 + 0.5*tanh((v(cks) - v(cks_n))/5m)
Bdata_n Q_N VSS i = latch_ua*1e-6*v(open, VSS)*(0.5 + 0.5*tanh((v(D) - v(D_N))/5m))
Bdata Q VSS i = latch_ua*1e-6*v(open, VSS)*(0.5 - 0.5*tanh((v(D) - v(D_N))/5m))
Bquad_n Q_N VSS i = (1 - v(open, VSS))*max(0, min(latch_ua*1e-6, latch_ua*0.5e-6 + quad_gm*v(Q, Q_N)/2))
Bquad Q VSS i = (1 - v(open, VSS))*max(0, min(latch_ua*1e-6, latch_ua*0.5e-6 - quad_gm*v(Q, Q_N)/2))
Btail tail VSS v = tail_open*v(open, VSS) + tail_hold*(1 - v(open, VSS))
Bclock VDD VSS i = clock_ua*1e-6
.ends
