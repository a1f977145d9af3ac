v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizing case: M1 with source inductor Ls and feedback Rfb, Cfb. Braces \{like these\} are text} -300 -330 0 0 0.3 0.3 {}
N -100 0 -20 0 {lab=G}
N 20 -100 20 -30 {lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/inductor.sym} 20 60 0 0 {name=Ls
w=8e-6
s=2.1e-6
d=80e-6
nr_r=2
m=1
device=inductor
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -100 -100 0 0 {name=Rfb
w=0.5e-6
l=5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -100 -200 0 0 {name=Cfb model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {code_shown.sym} 150 -300 0 0 {name=NOTE only_toplevel=false value="* \\"sizes\\" for M1 come from the gm/ID tables, w=1u here is text
.param ratio=\{2*1\}"}
C {ipin.sym} -100 0 0 0 {name=p1 lab=G}
C {iopin.sym} 20 -100 3 0 {name=p2 lab=D}
C {iopin.sym} 100 90 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 50 90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -100 -70 0 0 {name=l4 lab=G}
C {lab_pin.sym} -100 -130 0 0 {name=l5 lab=fb}
C {lab_pin.sym} -100 -170 0 0 {name=l6 lab=fb}
C {lab_pin.sym} -100 -230 0 0 {name=l7 lab=D}
