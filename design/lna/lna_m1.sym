v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 -40 20 -20 {}
L 4 20 20 20 40 {}
L 4 20 0 40 0 {}
B 4 -20 -20 20 20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=G dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=D dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=S dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=VSS dir=inout}
T {G} -35 -12 0 0 0.2 0.2 {}
T {D} 24 -38 0 0 0.2 0.2 {}
T {S} 24 26 0 0 0.2 0.2 {}
T {VSS} 26 -12 0 0 0.2 0.2 {}
T {@symname} -18 -6 0 0 0.2 0.2 {}
T {@name} 25 -60 0 0 0.2 0.2 {}
