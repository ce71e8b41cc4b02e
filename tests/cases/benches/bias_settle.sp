* Stand-in plk_bias_1, VBN settles 1.8 ns after t_step

.subckt plk_bias_1 VBN VDD VSS
Vbn VBN VSS pwl(0 0 10n {0.9*v_final} {t_step} {0.9*v_final} {t_step + 2e-9} {v_final})
Vrt rt VSS 0.2
.ends
