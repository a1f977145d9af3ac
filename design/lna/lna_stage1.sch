v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA input stage: M1 with its feedback branch, gate bias resistor and bias mirror} -420 -330 0 0 0.4 0.4 {}
N -100 0 -40 0 {lab=G}
N 20 -100 20 -40 {lab=X}
N 20 40 20 100 {lab=S}
N 40 0 100 0 {lab=VSS}
N -100 -200 -100 -185 {lab=fb}
N -100 -185 -100 -170 {lab=fb}
N -100 -110 -100 -80 {lab=G}
N -100 -260 -100 -290 {lab=X}
N -340 -30 -340 -80 {lab=IBIAS}
N -340 0 -260 0 {lab=VSS}
N -340 30 -340 60 {lab=VSS}
N -380 0 -420 0 {lab=IBIAS}
N -340 -140 -340 -170 {lab=G}
C {lna_m1.sym} 0 0 0 0 {name=x1}
C {sg13g2_pr/rppd.sym} -100 -140 2 0 {name=Rfb
w=2e-6
l=2.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -100 -230 0 0 {name=Cfb
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -340 -110 2 0 {name=Rb
w=1e-6
l=38.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 0 0 0 {name=Mref
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -100 -80 0 0 {name=l1 lab=G}
C {lab_pin.sym} -100 -185 0 0 {name=l8 lab=fb}
C {lab_pin.sym} -340 -170 0 0 {name=l2 lab=G}
C {lab_pin.sym} -420 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} -340 -80 0 0 {name=l4 lab=IBIAS}
C {lab_pin.sym} -100 -290 0 0 {name=l5 lab=X}
C {lab_pin.sym} -260 0 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -340 60 0 0 {name=l7 lab=VSS}
C {ipin.sym} -100 0 0 0 {name=p1 lab=G}
C {iopin.sym} 20 -100 3 0 {name=p2 lab=X}
C {iopin.sym} 20 100 1 0 {name=p3 lab=S}
C {ipin.sym} -460 -40 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} 100 0 0 0 {name=p5 lab=VSS}
