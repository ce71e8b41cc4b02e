v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS} 80 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -640 0 0 {name=p3 lab=A}
C {devices/ipin.sym} 40 -610 0 0 {name=p4 lab=A_N}
C {devices/ipin.sym} 40 -580 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} 40 -550 0 0 {name=p6 lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -480 0 0 {name=M5
l=0.13u
w=4.0u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 200 -510 200 -530 {lab=VDD}
C {devices/lab_pin.sym} 200 -530 3 1 {name=l1 sig_type=std_logic lab=VDD}
N 160 -480 140 -480 {lab=m}
C {devices/lab_pin.sym} 140 -480 0 0 {name=l2 sig_type=std_logic lab=m}
N 200 -450 200 -430 {lab=m}
C {devices/lab_pin.sym} 200 -430 1 0 {name=l3 sig_type=std_logic lab=m}
N 200 -480 220 -480 {lab=VDD}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -480 0 1 {name=M6
l=0.13u
w=4.0u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 400 -510 400 -530 {lab=VDD}
C {devices/lab_pin.sym} 400 -530 3 1 {name=l5 sig_type=std_logic lab=VDD}
N 440 -480 460 -480 {lab=m}
C {devices/lab_pin.sym} 460 -480 0 1 {name=l6 sig_type=std_logic lab=m}
N 400 -450 400 -430 {lab=o}
C {devices/lab_pin.sym} 400 -430 1 0 {name=l7 sig_type=std_logic lab=o}
N 400 -480 380 -480 {lab=VDD}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -280 0 0 {name=M1
l=0.13u
w=7.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 -310 200 -330 {lab=m}
C {devices/lab_pin.sym} 200 -330 3 1 {name=l9 sig_type=std_logic lab=m}
N 160 -280 140 -280 {lab=A}
C {devices/lab_pin.sym} 140 -280 0 0 {name=l10 sig_type=std_logic lab=A}
N 200 -250 200 -230 {lab=src}
C {devices/lab_pin.sym} 200 -230 1 0 {name=l11 sig_type=std_logic lab=src}
N 200 -280 220 -280 {lab=VSS}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -280 0 1 {name=M2
l=0.13u
w=7.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 400 -310 400 -330 {lab=o}
C {devices/lab_pin.sym} 400 -330 3 1 {name=l13 sig_type=std_logic lab=o}
N 440 -280 460 -280 {lab=A_N}
C {devices/lab_pin.sym} 460 -280 0 1 {name=l14 sig_type=std_logic lab=A_N}
N 400 -250 400 -230 {lab=src}
C {devices/lab_pin.sym} 400 -230 1 0 {name=l15 sig_type=std_logic lab=src}
N 400 -280 380 -280 {lab=VSS}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -180 0 0 {name=M4
l=0.3u
w=19.8u
ng=22
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 300 -210 300 -230 {lab=src}
C {devices/lab_pin.sym} 300 -230 3 1 {name=l17 sig_type=std_logic lab=src}
N 260 -180 240 -180 {lab=VBN}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l18 sig_type=std_logic lab=VBN}
N 300 -150 300 -130 {lab=VSS}
C {devices/lab_pin.sym} 300 -130 1 0 {name=l19 sig_type=std_logic lab=VSS}
N 300 -180 320 -180 {lab=VSS}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=N1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 -330 580 -350 {lab=ob}
C {devices/lab_pin.sym} 580 -350 3 1 {name=l21 sig_type=std_logic lab=ob}
N 540 -300 520 -300 {lab=o}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l22 sig_type=std_logic lab=o}
N 580 -270 580 -250 {lab=VSS}
C {devices/lab_pin.sym} 580 -250 1 0 {name=l23 sig_type=std_logic lab=VSS}
N 580 -300 600 -300 {lab=VSS}
C {devices/lab_pin.sym} 600 -300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -380 0 0 {name=P1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 -410 580 -430 {lab=VDD}
C {devices/lab_pin.sym} 580 -430 3 1 {name=l25 sig_type=std_logic lab=VDD}
N 540 -380 520 -380 {lab=o}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l26 sig_type=std_logic lab=o}
N 580 -350 580 -330 {lab=ob}
C {devices/lab_pin.sym} 580 -330 1 0 {name=l27 sig_type=std_logic lab=ob}
N 580 -380 600 -380 {lab=VDD}
C {devices/lab_pin.sym} 600 -380 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -300 0 0 {name=N2
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 -330 740 -350 {lab=X}
C {devices/lab_pin.sym} 740 -350 3 1 {name=l29 sig_type=std_logic lab=X}
N 700 -300 680 -300 {lab=ob}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l30 sig_type=std_logic lab=ob}
N 740 -270 740 -250 {lab=VSS}
C {devices/lab_pin.sym} 740 -250 1 0 {name=l31 sig_type=std_logic lab=VSS}
N 740 -300 760 -300 {lab=VSS}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -380 0 0 {name=P2
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 740 -410 740 -430 {lab=VDD}
C {devices/lab_pin.sym} 740 -430 3 1 {name=l33 sig_type=std_logic lab=VDD}
N 700 -380 680 -380 {lab=ob}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l34 sig_type=std_logic lab=ob}
N 740 -350 740 -330 {lab=X}
C {devices/lab_pin.sym} 740 -330 1 0 {name=l35 sig_type=std_logic lab=X}
N 740 -380 760 -380 {lab=VDD}
C {devices/lab_pin.sym} 760 -380 0 1 {name=l36 sig_type=std_logic lab=VDD}
