v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CMOS to CML} 80 -760 0 0 0.4 0.4 {}
T {complement, delay matched by the pass gate} 140 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -640 0 0 {name=p3 lab=A}
C {devices/ipin.sym} 40 -610 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 40 -580 0 0 {name=p5 lab=X}
C {devices/opin.sym} 40 -550 0 0 {name=p6 lab=X_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -560 0 0 {name=N1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 160 -590 160 -610 {lab=ab}
C {devices/lab_pin.sym} 160 -610 3 1 {name=l1 sig_type=std_logic lab=ab}
N 120 -560 100 -560 {lab=A}
C {devices/lab_pin.sym} 100 -560 0 0 {name=l2 sig_type=std_logic lab=A}
N 160 -530 160 -510 {lab=VSS}
C {devices/lab_pin.sym} 160 -510 1 0 {name=l3 sig_type=std_logic lab=VSS}
N 160 -560 180 -560 {lab=VSS}
C {devices/lab_pin.sym} 180 -560 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -640 0 0 {name=P1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 160 -670 160 -690 {lab=VDD}
C {devices/lab_pin.sym} 160 -690 3 1 {name=l5 sig_type=std_logic lab=VDD}
N 120 -640 100 -640 {lab=A}
C {devices/lab_pin.sym} 100 -640 0 0 {name=l6 sig_type=std_logic lab=A}
N 160 -610 160 -590 {lab=ab}
C {devices/lab_pin.sym} 160 -590 1 0 {name=l7 sig_type=std_logic lab=ab}
N 160 -640 180 -640 {lab=VDD}
C {devices/lab_pin.sym} 180 -640 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -560 0 0 {name=N3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 -590 320 -610 {lab=A}
C {devices/lab_pin.sym} 320 -610 3 1 {name=l9 sig_type=std_logic lab=A}
N 280 -560 260 -560 {lab=VDD}
C {devices/lab_pin.sym} 260 -560 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 320 -530 320 -510 {lab=ad}
C {devices/lab_pin.sym} 320 -510 1 0 {name=l11 sig_type=std_logic lab=ad}
N 320 -560 340 -560 {lab=VSS}
C {devices/lab_pin.sym} 340 -560 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -640 0 0 {name=P3
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 320 -670 320 -690 {lab=ad}
C {devices/lab_pin.sym} 320 -690 3 1 {name=l13 sig_type=std_logic lab=ad}
N 280 -640 260 -640 {lab=VSS}
C {devices/lab_pin.sym} 260 -640 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 320 -610 320 -590 {lab=A}
C {devices/lab_pin.sym} 320 -590 1 0 {name=l15 sig_type=std_logic lab=A}
N 320 -640 340 -640 {lab=VDD}
C {devices/lab_pin.sym} 340 -640 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -560 0 0 {name=N2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 -590 480 -610 {lab=gate}
C {devices/lab_pin.sym} 480 -610 3 1 {name=l17 sig_type=std_logic lab=gate}
N 440 -560 420 -560 {lab=ab}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l18 sig_type=std_logic lab=ab}
N 480 -530 480 -510 {lab=VSS}
C {devices/lab_pin.sym} 480 -510 1 0 {name=l19 sig_type=std_logic lab=VSS}
N 480 -560 500 -560 {lab=VSS}
C {devices/lab_pin.sym} 500 -560 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -640 0 0 {name=P2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 480 -670 480 -690 {lab=VDD}
C {devices/lab_pin.sym} 480 -690 3 1 {name=l21 sig_type=std_logic lab=VDD}
N 440 -640 420 -640 {lab=ab}
C {devices/lab_pin.sym} 420 -640 0 0 {name=l22 sig_type=std_logic lab=ab}
N 480 -610 480 -590 {lab=gate}
C {devices/lab_pin.sym} 480 -590 1 0 {name=l23 sig_type=std_logic lab=gate}
N 480 -640 500 -640 {lab=VDD}
C {devices/lab_pin.sym} 500 -640 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -560 0 0 {name=N4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 640 -590 640 -610 {lab=gate_n}
C {devices/lab_pin.sym} 640 -610 3 1 {name=l25 sig_type=std_logic lab=gate_n}
N 600 -560 580 -560 {lab=ad}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l26 sig_type=std_logic lab=ad}
N 640 -530 640 -510 {lab=VSS}
C {devices/lab_pin.sym} 640 -510 1 0 {name=l27 sig_type=std_logic lab=VSS}
N 640 -560 660 -560 {lab=VSS}
C {devices/lab_pin.sym} 660 -560 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -640 0 0 {name=P4
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 640 -670 640 -690 {lab=VDD}
C {devices/lab_pin.sym} 640 -690 3 1 {name=l29 sig_type=std_logic lab=VDD}
N 600 -640 580 -640 {lab=ad}
C {devices/lab_pin.sym} 580 -640 0 0 {name=l30 sig_type=std_logic lab=ad}
N 640 -610 640 -590 {lab=gate_n}
C {devices/lab_pin.sym} 640 -590 1 0 {name=l31 sig_type=std_logic lab=gate_n}
N 640 -640 660 -640 {lab=VDD}
C {devices/lab_pin.sym} 660 -640 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2
w=0.5e-6
l=3.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 200 -430 200 -450 {lab=VDD}
C {devices/lab_pin.sym} 200 -450 3 1 {name=l33 sig_type=std_logic lab=VDD}
N 200 -370 200 -350 {lab=X_N}
C {devices/lab_pin.sym} 200 -350 1 0 {name=l34 sig_type=std_logic lab=X_N}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R1
w=0.5e-6
l=3.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 400 -430 400 -450 {lab=VDD}
C {devices/lab_pin.sym} 400 -450 3 1 {name=l35 sig_type=std_logic lab=VDD}
N 400 -370 400 -350 {lab=X}
C {devices/lab_pin.sym} 400 -350 1 0 {name=l36 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -280 0 0 {name=M1
l=0.13u
w=1.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 -310 200 -330 {lab=X_N}
C {devices/lab_pin.sym} 200 -330 3 1 {name=l37 sig_type=std_logic lab=X_N}
N 160 -280 140 -280 {lab=gate}
C {devices/lab_pin.sym} 140 -280 0 0 {name=l38 sig_type=std_logic lab=gate}
N 200 -250 200 -230 {lab=src}
C {devices/lab_pin.sym} 200 -230 1 0 {name=l39 sig_type=std_logic lab=src}
N 200 -280 220 -280 {lab=VSS}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -280 0 1 {name=M2
l=0.13u
w=1.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 400 -310 400 -330 {lab=X}
C {devices/lab_pin.sym} 400 -330 3 1 {name=l41 sig_type=std_logic lab=X}
N 440 -280 460 -280 {lab=gate_n}
C {devices/lab_pin.sym} 460 -280 0 1 {name=l42 sig_type=std_logic lab=gate_n}
N 400 -250 400 -230 {lab=src}
C {devices/lab_pin.sym} 400 -230 1 0 {name=l43 sig_type=std_logic lab=src}
N 400 -280 380 -280 {lab=VSS}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -180 0 0 {name=M4
l=0.3u
w=19.8u
ng=22
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 300 -210 300 -230 {lab=src}
C {devices/lab_pin.sym} 300 -230 3 1 {name=l45 sig_type=std_logic lab=src}
N 260 -180 240 -180 {lab=VBN}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l46 sig_type=std_logic lab=VBN}
N 300 -150 300 -130 {lab=VSS}
C {devices/lab_pin.sym} 300 -130 1 0 {name=l47 sig_type=std_logic lab=VSS}
N 300 -180 320 -180 {lab=VSS}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l48 sig_type=std_logic lab=VSS}
