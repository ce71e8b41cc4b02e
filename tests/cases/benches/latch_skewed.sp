* Stand-in plk_cmllat_1, Q rising t_rise and falling t_fall after its state changes

* The state follows D within about 1 ps while CK is above CK_N and holds at +1 or -1 otherwise.
* Its copy runs through two matched ideal lines, as in cmlbuf_skewed.sp, so each edge of Q keeps
* its own delay after the edge of D or CK that starts it.
.subckt plk_cmllat_1 D D_N CK CK_N Q Q_N VBN VDD VSS
Bcks cks VSS v = 0.8 + 0.2*tanh((v(CK) - v(CK_N))/5m)
Bcks_n cks_n VSS v = 0.8 - 0.2*tanh((v(CK) - v(CK_N))/5m)
Bopen open 0 v = 0.5 + 0.5*tanh((v(cks) - v(cks_n))/5m)
Cstate state 0 1f
Bstate 0 state i = 1m*(v(open)*(tanh((v(D) - v(D_N))/5m) - v(state)) + (1 - v(open))*(tanh(5*v(state)) - v(state)))
Bcopy copy 0 v = v(state)
T1 copy 0 rise 0 z0=50 td={t_rise}
Rrise rise 0 50
T2 copy 0 fall 0 z0=50 td={t_fall}
Rfall fall 0 50
Bq Q 0 v = v(VDD) - {swing}*(1 - ({t_rise} > {t_fall} ? min(v(rise), v(fall)) : max(v(rise), v(fall))))/2
Bq_n Q_N 0 v = v(VDD) - {swing}*(1 + ({t_rise} > {t_fall} ? min(v(rise), v(fall)) : max(v(rise), v(fall))))/2
Vtail tail VSS 0.25
Bsupply VDD VSS i = {tail_ua*1e-6}
.ends
