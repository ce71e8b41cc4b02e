v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML buffer} 80 -560 0 0 0.4 0.4 {}
N 200 -460 400 -460 {lab=VDD}
N 200 -460 200 -430 {lab=VDD}
N 400 -460 400 -430 {lab=VDD}
N 300 -480 300 -460 {lab=VDD}
N 200 -370 200 -310 {lab=X_N}
N 400 -370 400 -310 {lab=X}
N 200 -340 120 -340 {lab=X_N}
N 400 -340 480 -340 {lab=X}
N 200 -250 400 -250 {lab=src}
N 300 -250 300 -230 {lab=src}
N 300 -170 300 -150 {lab=tail}
N 300 -90 300 -60 {lab=VSS}
N 200 -280 230 -280 {lab=VSS}
N 370 -280 400 -280 {lab=VSS}
N 300 -200 330 -200 {lab=VSS}
N 300 -120 330 -120 {lab=VSS}
N 100 -280 160 -280 {lab=A}
N 440 -280 500 -280 {lab=A_N}
N 200 -120 260 -120 {lab=VBN}
C {devices/iopin.sym} 40 -520 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -490 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -440 0 0 {name=p3 lab=A}
C {devices/ipin.sym} 40 -410 0 0 {name=p4 lab=A_N}
C {devices/ipin.sym} 40 -380 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} 560 -440 0 0 {name=p6 lab=X}
C {devices/opin.sym} 560 -410 0 0 {name=p7 lab=X_N}
C {devices/lab_pin.sym} 300 -480 3 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l2 sig_type=std_logic lab=X_N}
C {devices/lab_pin.sym} 480 -340 0 1 {name=l3 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 100 -280 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 500 -280 0 1 {name=l5 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 300 -250 3 1 {name=l6 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 230 -280 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 -280 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 330 -200 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 330 -120 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2
w=0.5e-6
l=3.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R1
w=0.5e-6
l=3.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -280 0 0 {name=M1
l=0.13u
w=8.8u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -280 0 1 {name=M2
l=0.13u
w=8.8u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -200 0 0 {name=M3
l=0.13u
w=2.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -120 0 0 {name=M4
l=0.3u
w=19.8u
ng=22
m=1
model=sg13_lv_nmos
spiceprefix=X
}
