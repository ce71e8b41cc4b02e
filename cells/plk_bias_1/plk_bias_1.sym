v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBN dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VBN} 55 -6 0 1 0.15 0.15 {}
T {VDD} -9 -56 0 0 0.15 0.15 {}
T {VSS} -9 44 0 0 0.15 0.15 {}
T {bias} -20 -10 0 0 0.25 0.25 {}
T {@symname} -60 -80 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
