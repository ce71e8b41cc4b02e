v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias} 80 -860 0 0 0.4 0.4 {}
T {replica} 140 -760 0 0 0.3 0.3 {}
T {divider} 360 -760 0 0 0.3 0.3 {}
T {amplifier} 740 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -820 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -790 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} 1100 -820 0 0 {name=p3 lab=VBN}
N 200 -700 900 -700 {lab=VDD}
N 200 -700 200 -670 {lab=VDD}
N 400 -700 400 -670 {lab=VDD}
N 700 -700 700 -670 {lab=VDD}
N 900 -700 900 -670 {lab=VDD}
N 550 -720 550 -700 {lab=VDD}
C {devices/lab_pin.sym} 550 -720 3 1 {name=l1 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 200 -640 0 0 {name=R1
w=0.5e-6
l=3.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 200 -610 200 -550 {lab=rep}
N 200 -580 260 -580 {lab=rep}
C {devices/lab_pin.sym} 260 -580 0 1 {name=l2 sig_type=std_logic lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -520 0 0 {name=M1
l=0.13u
w=8.8u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -520 160 -520 {lab=VDD}
C {devices/lab_pin.sym} 120 -520 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 200 -520 230 -520 {lab=VSS}
C {devices/lab_pin.sym} 230 -520 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 200 -490 200 -470 {lab=rs}
C {devices/lab_pin.sym} 200 -480 0 1 {name=l5 sig_type=std_logic lab=rs}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -440 0 0 {name=M2
l=0.13u
w=7.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -440 160 -440 {lab=ckh}
C {devices/lab_pin.sym} 120 -440 0 0 {name=l6 sig_type=std_logic lab=ckh}
N 200 -440 230 -440 {lab=VSS}
C {devices/lab_pin.sym} 230 -440 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 200 -410 200 -390 {lab=rt}
C {devices/lab_pin.sym} 200 -400 0 1 {name=l8 sig_type=std_logic lab=rt}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -360 0 0 {name=M3
l=0.3u
w=19.8u
ng=22
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -360 160 -360 {lab=VBN}
C {devices/lab_pin.sym} 120 -360 0 0 {name=l9 sig_type=std_logic lab=VBN}
N 200 -360 230 -360 {lab=VSS}
C {devices/lab_pin.sym} 230 -360 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 200 -330 200 -300 {lab=VSS}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -640 0 0 {name=R2
w=0.5e-6
l=5.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 400 -610 400 -590 {lab=ckh}
C {devices/lab_pin.sym} 400 -600 0 1 {name=l12 sig_type=std_logic lab=ckh}
C {sg13g2_pr/rppd.sym} 400 -560 0 0 {name=R3
w=0.5e-6
l=2.93e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 400 -530 400 -510 {lab=ref}
C {devices/lab_pin.sym} 400 -520 0 1 {name=l13 sig_type=std_logic lab=ref}
C {sg13g2_pr/rppd.sym} 400 -480 0 0 {name=R4
w=0.5e-6
l=21.80e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 400 -450 400 -420 {lab=VSS}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -640 0 1 {name=M6
l=0.5u
w=8.0u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 670 -640 700 -640 {lab=VDD}
C {devices/lab_pin.sym} 670 -640 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -640 0 0 {name=M7
l=0.5u
w=8.0u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 900 -640 930 -640 {lab=VDD}
C {devices/lab_pin.sym} 930 -640 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 740 -640 860 -640 {lab=amp}
N 700 -610 700 -550 {lab=amp}
N 700 -590 800 -590 {lab=amp}
N 800 -590 800 -640 {lab=amp}
C {devices/lab_pin.sym} 800 -640 3 1 {name=l17 sig_type=std_logic lab=amp}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -520 0 0 {name=M4
l=0.5u
w=2.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -520 660 -520 {lab=rep}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l18 sig_type=std_logic lab=rep}
N 700 -520 730 -520 {lab=VSS}
C {devices/lab_pin.sym} 730 -520 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -520 0 1 {name=M5
l=0.5u
w=2.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 -520 980 -520 {lab=ref}
C {devices/lab_pin.sym} 980 -520 0 1 {name=l20 sig_type=std_logic lab=ref}
N 870 -520 900 -520 {lab=VSS}
C {devices/lab_pin.sym} 870 -520 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 900 -610 900 -550 {lab=VBN}
N 900 -580 1000 -580 {lab=VBN}
C {devices/lab_pin.sym} 1000 -580 0 1 {name=l22 sig_type=std_logic lab=VBN}
N 700 -490 900 -490 {lab=as}
N 800 -490 800 -460 {lab=as}
C {devices/lab_pin.sym} 800 -490 3 1 {name=l23 sig_type=std_logic lab=as}
C {sg13g2_pr/rppd.sym} 800 -430 0 0 {name=R5
w=0.5e-6
l=20.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 800 -400 800 -370 {lab=VSS}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -400 0 0 {name=M8
l=2.0u
w=14.4u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1000 -400 1040 -400 {lab=VBN}
C {devices/lab_pin.sym} 1000 -400 0 0 {name=l25 sig_type=std_logic lab=VBN}
N 1080 -430 1080 -400 {lab=VSS}
N 1080 -400 1080 -370 {lab=VSS}
N 1080 -370 1080 -340 {lab=VSS}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l26 sig_type=std_logic lab=VSS}
