* Stand-in plk_cmllat_1, a clock share between a data pair and a quad of tanh halves

* The clock steers the tail from the quad to the data pair, and each pair splits its share as
* (1 + tanh(vid / vt)) / 2. The quad's gain at balance with CK equal to CK_N is load tail_ua / (4 vt).
.subckt plk_cmllat_1 D D_N CK CK_N Q Q_N VBN VDD VSS
R1 VDD Q {load}
R2 VDD Q_N {load}
C1 Q VSS {cap}
C2 Q_N VSS {cap}
Bshare share VSS v = 0.5 + 0.5*tanh((v(CK) - v(CK_N))/20m)
B1 Q_N VSS i = {tail_ua*1e-6}*v(share)*(0.5 + 0.5*tanh((v(D) - v(D_N))/{vt}))
B2 Q VSS i = {tail_ua*1e-6}*v(share)*(0.5 - 0.5*tanh((v(D) - v(D_N))/{vt}))
B3 Q_N VSS i = {tail_ua*1e-6}*(1 - v(share))*(0.5 + 0.5*tanh((v(Q) - v(Q_N))/{vt}))
B4 Q VSS i = {tail_ua*1e-6}*(1 - v(share))*(0.5 - 0.5*tanh((v(Q) - v(Q_N))/{vt}))
.ends
