** Test netlist of plk_cmllat_1 for tests/test_layout.py, written by plisk build plk_cmllat_1 --netlist-only from cells/plk_cmllat_1
.subckt plk_cmllat_1 D D_N CK CK_N Q Q_N VBN VDD VSS
*.PININFO VDD:B VSS:B D:I D_N:I CK:I CK_N:I VBN:I Q:O Q_N:O
XR1 VDD Q VSS rppd w=0.5e-6 l=3.0e-6 m=1 b=0
XR2 VDD Q_N VSS rppd w=0.5e-6 l=3.0e-6 m=1 b=0
XM1 Q_N D sd VSS sg13_lv_nmos w=7.2u l=0.13u ng=8 m=1
XM2 Q D_N sd VSS sg13_lv_nmos w=7.2u l=0.13u ng=8 m=1
XM3 Q_N Q sq VSS sg13_lv_nmos w=12.6u l=0.13u ng=14 m=1
XM4 Q Q_N sq VSS sg13_lv_nmos w=12.6u l=0.13u ng=14 m=1
XM5 sd cks tail VSS sg13_lv_nmos w=7.2u l=0.13u ng=8 m=1
XM6 sq cks_n tail VSS sg13_lv_nmos w=10.8u l=0.13u ng=12 m=1
XM7 tail VBN VSS VSS sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
XR5 VDD cm VSS rppd w=0.5e-6 l=1.9e-6 m=1 b=0
XR3 cm cks VSS rppd w=0.5e-6 l=3.0e-6 m=1 b=0
XR4 cm cks_n VSS rppd w=0.5e-6 l=3.0e-6 m=1 b=0
XM8 cks_n CK cs VSS sg13_lv_nmos w=8.8u l=0.13u ng=10 m=1
XM9 cks CK_N cs VSS sg13_lv_nmos w=10.8u l=0.13u ng=12 m=1
XM10 cs VDD ct VSS sg13_lv_nmos w=2.4u l=0.13u ng=4 m=1
XM11 ct VBN VSS VSS sg13_lv_nmos w=19.8u l=0.3u ng=22 m=1
.ends
