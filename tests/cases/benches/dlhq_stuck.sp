* Stand-in sg13g2_dlhq_1, Q held low and a storage node that never holds a high state

.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
Cd D VSS 2f
Cgate GATE VSS 2f
Rq Q VSS 1k
Rqint qint VSS 1k
Rqint_b qint_b VSS 1k
Rleak VDD VSS 1g
.ends
