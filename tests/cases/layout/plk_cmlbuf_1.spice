** Test netlist of plk_cmlbuf_1 for tests/test_layout.py, with the instance names and sizes of cells/README.md
.subckt plk_cmlbuf_1 A A_N X X_N VBN VDD VSS
XR2 VDD X_N VSS rppd w=0.5e-6 l=3.0e-6 m=1 b=0
XR1 VDD X VSS rppd w=0.5e-6 l=3.0e-6 m=1 b=0
XM1 X_N A src VSS sg13_lv_nmos w=8.8u l=0.13u ng=10 m=1
XM2 X A_N src VSS sg13_lv_nmos w=8.8u l=0.13u ng=10 m=1
XM3 src VDD tail VSS sg13_lv_nmos w=2.4u l=0.13u ng=4 m=1
XM4 tail VBN VSS VSS sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
.ends
