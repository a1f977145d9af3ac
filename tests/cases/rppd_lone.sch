v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lone rppd between P and M, body on B} -120 -130 0 0 0.3 0.3 {}
N 0 -80 0 -30 {lab=P}
N 0 30 0 80 {lab=M}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5e-6
l=5e-6
model=rppd
body=B
spiceprefix=X
b=0
m=1
}
C {iopin.sym} 0 -80 3 0 {name=p1 lab=P}
C {iopin.sym} 0 80 1 0 {name=p2 lab=M}
