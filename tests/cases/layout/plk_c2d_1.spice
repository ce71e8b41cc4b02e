** Test netlist of plk_c2d_1 for the layout and bench tests, as plisk build netlists cells/plk_c2d_1/plk_c2d_1.sch
.subckt plk_c2d_1 A X X_N VBN VDD VSS
*.PININFO VDD:B VSS:B A:I VBN:I X:O X_N:O
XN1 ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN3 A VDD ad VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP3 A VSS ad VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN2 gate ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 gate ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN4 gate_n ad VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP4 gate_n ad VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XR2 VDD X_N VSS rppd w=0.5e-6 l=3.0e-6 m=1 b=0
XR1 VDD X VSS rppd w=0.5e-6 l=3.0e-6 m=1 b=0
XM1 X_N gate src VSS sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
XM2 X gate_n src VSS sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
XM4 src VBN VSS VSS sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
.ends
