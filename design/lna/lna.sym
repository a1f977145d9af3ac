v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=RFIN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=RFOUT dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {RFIN} -56 -8 0 0 0.2 0.2 {}
T {RFOUT} 24 -20 0 0 0.2 0.2 {}
T {IBIAS} -56 32 0 0 0.2 0.2 {}
T {VDD} 4 -76 0 0 0.2 0.2 {}
T {VSS} 4 64 0 0 0.2 0.2 {}
T {@symname} -30 -48 0 0 0.2 0.2 {}
T {@name} 20 -60 0 0 0.2 0.2 {}
