* Stand-in plk_cmlbuf_1, a linear pair with unity gain into load and cap

* The outputs follow the inputs one to one below the corner of the load and cap, so a chain passes
* the 0.3 V of the source on and loses swing steadily as the rate rises.
.subckt plk_cmlbuf_1 A A_N X X_N VBN VDD VSS
R1 VDD X {load}
R2 VDD X_N {load}
C1 X 0 {cap}
C2 X_N 0 {cap}
B1 X_N VSS i = {tail_ua*1e-6}*(0.5 + 0.5*(v(A) - v(A_N))/({tail_ua*1e-6*load}))
B2 X VSS i = {tail_ua*1e-6}*(0.5 - 0.5*(v(A) - v(A_N))/({tail_ua*1e-6*load}))
.ends
