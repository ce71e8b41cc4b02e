* Stand-in plk_cmlbuf_1, X rising t_rise after A and falling t_fall after A

* Delay the switch state through two matched ideal lines. X takes the later copy on the edge
* that must be slower, so each edge keeps its own delay.
.subckt plk_cmlbuf_1 A A_N X X_N VBN VDD VSS
Bstate state 0 v = tanh((v(A) - v(A_N))/50m)
T1 state 0 rise 0 z0=50 td={t_rise}
Rrise rise 0 50
T2 state 0 fall 0 z0=50 td={t_fall}
Rfall fall 0 50
Bx X 0 v = v(VDD) - {swing}*(1 - ({t_rise} > {t_fall} ? min(v(rise), v(fall)) : max(v(rise), v(fall))))/2
Bxn X_N 0 v = v(VDD) - {swing}*(1 + ({t_rise} > {t_fall} ? min(v(rise), v(fall)) : max(v(rise), v(fall))))/2
Btail VDD VSS i = {tail_ua*1e-6}
.ends
