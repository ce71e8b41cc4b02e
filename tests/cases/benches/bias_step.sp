* Stand-in plk_bias_1, power-up overshoot and a kick after the supply step

* Take the kick within the 100 ps supply edge, as the mirror couples the step into VBN at once
.subckt plk_bias_1 VBN VDD VSS
Vbn VBN VSS pwl(0 0 20n {v_final*(1 + overshoot)} 40n {v_final} 300n {v_final}
+ 300.1n {v_after + kick} 303n {v_after + rebound} 310n {v_after})
Vrt rt VSS 0.2
.ends
