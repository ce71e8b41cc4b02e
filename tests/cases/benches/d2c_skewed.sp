* Stand-in plk_d2c_1, X rising t_rise and falling t_fall after A crosses A_N

* Delay the switch state through two matched ideal lines, as the skewed buffer does, and pass X
* through a 10 ps RC, which delays both edges alike.
.subckt plk_d2c_1 A A_N X VBN VDD VSS
Bstate state 0 v = tanh((v(A) - v(A_N))/50m)
T1 state 0 rise 0 z0=50 td={t_rise}
Rrise rise 0 50
T2 state 0 fall 0 z0=50 td={t_fall}
Rfall fall 0 50
Bout out VSS v = v(VDD, VSS)*(1 + ({t_rise} > {t_fall} ? min(v(rise), v(fall)) : max(v(rise), v(fall))))/2
Rout out X 1k
Cout X VSS 10f
Btail VDD VSS i = {tail_ua*1e-6}
.ends
