v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML latch, transparent while CK is high} 80 -900 0 0 0.4 0.4 {}
T {latch} 140 -800 0 0 0.3 0.3 {}
T {clock stage} 900 -800 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -860 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -830 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -800 0 0 {name=p3 lab=D}
C {devices/ipin.sym} 40 -770 0 0 {name=p4 lab=D_N}
C {devices/ipin.sym} 40 -740 0 0 {name=p5 lab=CK}
C {devices/ipin.sym} 40 -710 0 0 {name=p6 lab=CK_N}
C {devices/ipin.sym} 40 -680 0 0 {name=p7 lab=VBN}
C {devices/opin.sym} 40 -650 0 0 {name=p8 lab=Q}
C {devices/opin.sym} 40 -620 0 0 {name=p9 lab=Q_N}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=R1
w=0.5e-6
l=3.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 200 -730 200 -750 {lab=VDD}
C {devices/lab_pin.sym} 200 -750 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 200 -670 200 -650 {lab=Q}
C {devices/lab_pin.sym} 200 -650 0 1 {name=l2 sig_type=std_logic lab=Q}
C {sg13g2_pr/rppd.sym} 400 -700 0 0 {name=R2
w=0.5e-6
l=3.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 400 -730 400 -750 {lab=VDD}
C {devices/lab_pin.sym} 400 -750 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 400 -670 400 -650 {lab=Q_N}
C {devices/lab_pin.sym} 400 -650 0 1 {name=l4 sig_type=std_logic lab=Q_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -560 0 0 {name=M1
l=0.13u
w=7.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 -590 200 -610 {lab=Q_N}
C {devices/lab_pin.sym} 200 -610 0 1 {name=l5 sig_type=std_logic lab=Q_N}
N 160 -560 130 -560 {lab=D}
C {devices/lab_pin.sym} 130 -560 0 0 {name=l6 sig_type=std_logic lab=D}
N 200 -530 200 -510 {lab=sd}
C {devices/lab_pin.sym} 200 -510 0 1 {name=l7 sig_type=std_logic lab=sd}
N 200 -560 230 -560 {lab=VSS}
C {devices/lab_pin.sym} 230 -560 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -560 0 0 {name=M2
l=0.13u
w=7.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 400 -590 400 -610 {lab=Q}
C {devices/lab_pin.sym} 400 -610 0 1 {name=l9 sig_type=std_logic lab=Q}
N 360 -560 330 -560 {lab=D_N}
C {devices/lab_pin.sym} 330 -560 0 0 {name=l10 sig_type=std_logic lab=D_N}
N 400 -530 400 -510 {lab=sd}
C {devices/lab_pin.sym} 400 -510 0 1 {name=l11 sig_type=std_logic lab=sd}
N 400 -560 430 -560 {lab=VSS}
C {devices/lab_pin.sym} 430 -560 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -560 0 0 {name=M3
l=0.13u
w=12.6u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 600 -590 600 -610 {lab=Q_N}
C {devices/lab_pin.sym} 600 -610 0 1 {name=l13 sig_type=std_logic lab=Q_N}
N 560 -560 530 -560 {lab=Q}
C {devices/lab_pin.sym} 530 -560 0 0 {name=l14 sig_type=std_logic lab=Q}
N 600 -530 600 -510 {lab=sq}
C {devices/lab_pin.sym} 600 -510 0 1 {name=l15 sig_type=std_logic lab=sq}
N 600 -560 630 -560 {lab=VSS}
C {devices/lab_pin.sym} 630 -560 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -560 0 0 {name=M4
l=0.13u
w=12.6u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 -590 800 -610 {lab=Q}
C {devices/lab_pin.sym} 800 -610 0 1 {name=l17 sig_type=std_logic lab=Q}
N 760 -560 730 -560 {lab=Q_N}
C {devices/lab_pin.sym} 730 -560 0 0 {name=l18 sig_type=std_logic lab=Q_N}
N 800 -530 800 -510 {lab=sq}
C {devices/lab_pin.sym} 800 -510 0 1 {name=l19 sig_type=std_logic lab=sq}
N 800 -560 830 -560 {lab=VSS}
C {devices/lab_pin.sym} 830 -560 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -400 0 0 {name=M5
l=0.13u
w=7.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 300 -430 300 -450 {lab=sd}
C {devices/lab_pin.sym} 300 -450 0 1 {name=l21 sig_type=std_logic lab=sd}
N 260 -400 230 -400 {lab=cks}
C {devices/lab_pin.sym} 230 -400 0 0 {name=l22 sig_type=std_logic lab=cks}
N 300 -370 300 -350 {lab=tail}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l23 sig_type=std_logic lab=tail}
N 300 -400 330 -400 {lab=VSS}
C {devices/lab_pin.sym} 330 -400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -400 0 0 {name=M6
l=0.13u
w=10.8u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 -430 700 -450 {lab=sq}
C {devices/lab_pin.sym} 700 -450 0 1 {name=l25 sig_type=std_logic lab=sq}
N 660 -400 630 -400 {lab=cks_n}
C {devices/lab_pin.sym} 630 -400 0 0 {name=l26 sig_type=std_logic lab=cks_n}
N 700 -370 700 -350 {lab=tail}
C {devices/lab_pin.sym} 700 -350 0 1 {name=l27 sig_type=std_logic lab=tail}
N 700 -400 730 -400 {lab=VSS}
C {devices/lab_pin.sym} 730 -400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -240 0 0 {name=M7
l=0.3u
w=19.8u
ng=22
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 -270 500 -290 {lab=tail}
C {devices/lab_pin.sym} 500 -290 0 1 {name=l29 sig_type=std_logic lab=tail}
N 460 -240 430 -240 {lab=VBN}
C {devices/lab_pin.sym} 430 -240 0 0 {name=l30 sig_type=std_logic lab=VBN}
N 500 -210 500 -190 {lab=VSS}
C {devices/lab_pin.sym} 500 -190 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 500 -240 530 -240 {lab=VSS}
C {devices/lab_pin.sym} 530 -240 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1100 -780 0 0 {name=R5
w=0.5e-6
l=1.9e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1100 -810 1100 -830 {lab=VDD}
C {devices/lab_pin.sym} 1100 -830 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 1100 -750 1100 -730 {lab=cm}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l34 sig_type=std_logic lab=cm}
C {sg13g2_pr/rppd.sym} 1000 -680 0 0 {name=R3
w=0.5e-6
l=3.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1000 -710 1000 -730 {lab=cm}
C {devices/lab_pin.sym} 1000 -730 0 1 {name=l35 sig_type=std_logic lab=cm}
N 1000 -650 1000 -630 {lab=cks}
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l36 sig_type=std_logic lab=cks}
C {sg13g2_pr/rppd.sym} 1200 -680 0 0 {name=R4
w=0.5e-6
l=3.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1200 -710 1200 -730 {lab=cm}
C {devices/lab_pin.sym} 1200 -730 0 1 {name=l37 sig_type=std_logic lab=cm}
N 1200 -650 1200 -630 {lab=cks_n}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l38 sig_type=std_logic lab=cks_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -560 0 0 {name=M8
l=0.13u
w=8.8u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1000 -590 1000 -610 {lab=cks_n}
C {devices/lab_pin.sym} 1000 -610 0 1 {name=l39 sig_type=std_logic lab=cks_n}
N 960 -560 930 -560 {lab=CK}
C {devices/lab_pin.sym} 930 -560 0 0 {name=l40 sig_type=std_logic lab=CK}
N 1000 -530 1000 -510 {lab=cs}
C {devices/lab_pin.sym} 1000 -510 0 1 {name=l41 sig_type=std_logic lab=cs}
N 1000 -560 1030 -560 {lab=VSS}
C {devices/lab_pin.sym} 1030 -560 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -560 0 0 {name=M9
l=0.13u
w=10.8u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1200 -590 1200 -610 {lab=cks}
C {devices/lab_pin.sym} 1200 -610 0 1 {name=l43 sig_type=std_logic lab=cks}
N 1160 -560 1130 -560 {lab=CK_N}
C {devices/lab_pin.sym} 1130 -560 0 0 {name=l44 sig_type=std_logic lab=CK_N}
N 1200 -530 1200 -510 {lab=cs}
C {devices/lab_pin.sym} 1200 -510 0 1 {name=l45 sig_type=std_logic lab=cs}
N 1200 -560 1230 -560 {lab=VSS}
C {devices/lab_pin.sym} 1230 -560 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -400 0 0 {name=M10
l=0.13u
w=2.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1100 -430 1100 -450 {lab=cs}
C {devices/lab_pin.sym} 1100 -450 0 1 {name=l47 sig_type=std_logic lab=cs}
N 1060 -400 1030 -400 {lab=VDD}
C {devices/lab_pin.sym} 1030 -400 0 0 {name=l48 sig_type=std_logic lab=VDD}
N 1100 -370 1100 -350 {lab=ct}
C {devices/lab_pin.sym} 1100 -350 0 1 {name=l49 sig_type=std_logic lab=ct}
N 1100 -400 1130 -400 {lab=VSS}
C {devices/lab_pin.sym} 1130 -400 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -240 0 0 {name=M11
l=0.3u
w=19.8u
ng=22
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1100 -270 1100 -290 {lab=ct}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l51 sig_type=std_logic lab=ct}
N 1060 -240 1030 -240 {lab=VBN}
C {devices/lab_pin.sym} 1030 -240 0 0 {name=l52 sig_type=std_logic lab=VBN}
N 1100 -210 1100 -190 {lab=VSS}
C {devices/lab_pin.sym} 1100 -190 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 1100 -240 1130 -240 {lab=VSS}
C {devices/lab_pin.sym} 1130 -240 0 1 {name=l54 sig_type=std_logic lab=VSS}
