v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA input transistor M1 in its substrate-tie ring} -200 -190 0 0 0.4 0.4 {}
N -100 0 -20 0 {lab=G}
N 20 -100 20 -30 {lab=D}
N 20 30 20 100 {lab=S}
N 20 0 100 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=300u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -100 0 0 0 {name=p1 lab=G}
C {iopin.sym} 20 -100 3 0 {name=p2 lab=D}
C {iopin.sym} 20 100 1 0 {name=p3 lab=S}
C {iopin.sym} 100 0 0 0 {name=p4 lab=VSS}
