** Test netlist of plk_bias_1 for tests/test_layout.py, with the instance names and sizes of cells/README.md
** and ng set so that every finger fits its band (XM6 and XM7 over XM8 at most 0.86 um)
.subckt plk_bias_1 VBN VDD VSS
XR1 VDD rep VSS rppd w=0.5e-6 l=3.0e-6 m=1 b=0
XM1 rep VDD rs VSS sg13_lv_nmos w=8.8u l=0.13u ng=10 m=1
XM2 rs ckh rt VSS sg13_lv_nmos w=7.2u l=0.13u ng=8 m=1
XM3 rt VBN VSS VSS sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XR2 VDD ckh VSS rppd w=0.5e-6 l=5.6e-6 m=1 b=0
XR3 ckh ref VSS rppd w=0.5e-6 l=2.93e-6 m=1 b=0
XR4 ref VSS VSS rppd w=0.5e-6 l=21.80e-6 m=1 b=0
XM6 amp amp VDD VDD sg13_lv_pmos w=8.0u l=0.5u ng=10 m=1
XM7 VBN amp VDD VDD sg13_lv_pmos w=8.0u l=0.5u ng=10 m=1
XM4 amp rep as VSS sg13_lv_nmos w=2.0u l=0.5u ng=4 m=1
XM5 VBN ref as VSS sg13_lv_nmos w=2.0u l=0.5u ng=4 m=1
XR5 as VSS VSS rppd w=0.5e-6 l=20.0e-6 m=1 b=0
XM8 VSS VBN VSS VSS sg13_lv_nmos w=14.4u l=2.0u ng=16 m=1
.ends
