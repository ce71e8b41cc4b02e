* Stand-in plk_cmllat_1, switched currents into load, inner nodes set for each state

* Q and Q_N are those of latch_rc.sp without caps, with a quad that always holds. The data pair's
* source moves by sd_skew with D and the quad's source by sq_skew with Q, so that the two states of
* each clock phase differ. The other inner nodes take one value while transparent and another in hold.
.subckt plk_cmllat_1 D D_N CK CK_N Q Q_N VBN VDD VSS
R1 VDD Q {latch_load}
R2 VDD Q_N {latch_load}
Bcks cks VSS v = 0.8 + 0.2*tanh((v(CK) - v(CK_N))/5m)
Bcks_n cks_n VSS v = 0.8 - 0.2*tanh((v(CK) - v(CK_N))/5m)
Bopen open VSS v = 0.5 + 0.5*tanh((v(cks) - v(cks_n))/5m)
Bdata_n Q_N VSS i = latch_ua*1e-6*v(open, VSS)*(0.5 + 0.5*tanh((v(D) - v(D_N))/5m))
Bdata Q VSS i = latch_ua*1e-6*v(open, VSS)*(0.5 - 0.5*tanh((v(D) - v(D_N))/5m))
Bquad_n Q_N VSS i = latch_ua*1e-6*(1 - v(open, VSS))*(0.5 + 0.5*tanh(v(Q, Q_N)/5m))
Bquad Q VSS i = latch_ua*1e-6*(1 - v(open, VSS))*(0.5 - 0.5*tanh(v(Q, Q_N)/5m))
Bsd sd VSS v = sd_open + sd_skew*tanh((v(D) - v(D_N))/5m)
Bsq sq VSS v = sq_hold + sq_skew*tanh(v(Q, Q_N)/5m)
Btail tail VSS v = tail_open*v(open, VSS) + tail_hold*(1 - v(open, VSS))
Bcs cs VSS v = cs_open*v(open, VSS) + cs_hold*(1 - v(open, VSS))
Bct ct VSS v = ct_open*v(open, VSS) + ct_hold*(1 - v(open, VSS))
.ends
