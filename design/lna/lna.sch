v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 to 6 GHz current-reuse LNA. Typed out by lna_sch.py; the sizes are written by vilmar size lna.} -200 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cin1
model=cap_cmim
w=57.68e-6
l=57.68e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=RFIN}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cin2
model=cap_cmim
w=57.68e-6
l=57.68e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=RFIN}
C {sg13g2_pr/inductor.sym} 400 0 0 0 {name=Lg
w=12e-6
s=2e-6
d=169.71e-6
nr_r=2
m=1
device=inductor
spiceprefix=X
}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=g}
C {lab_pin.sym} 430 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1
l=0.13u
w=270.04u
ng=86
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l8 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/inductor.sym} 800 0 0 0 {name=Ls
w=5e-6
s=2e-6
d=30.21e-6
nr_r=1
m=1
device=inductor
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 0 {name=l12 sig_type=std_logic lab=s1}
C {lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 830 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Cfb
model=cap_cmim
w=18.75e-6
l=18.75e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 1000 30 0 0 {name=l16 sig_type=std_logic lab=fb}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rfb
w=2e-6
l=3.04e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=g}
C {sg13g2_pr/inductor.sym} 200 200 0 0 {name=Ld
w=6.5e-6
s=2e-6
d=97.23e-6
nr_r=5
m=1
device=inductor
spiceprefix=X
}
C {lab_pin.sym} 200 170 0 0 {name=l19 sig_type=std_logic lab=x}
C {lab_pin.sym} 200 230 0 0 {name=l20 sig_type=std_logic lab=y}
C {lab_pin.sym} 230 230 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=Cbyp1
model=cap_cmim
w=35.56e-6
l=35.56e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 170 0 0 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 400 230 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=Cbyp2
model=cap_cmim
w=35.56e-6
l=35.56e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 170 0 0 {name=l24 sig_type=std_logic lab=y}
C {lab_pin.sym} 600 230 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=Cd1
model=cap_cmim
w=48.8e-6
l=48.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 170 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 800 230 0 0 {name=l27 sig_type=std_logic lab=g2}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=Cd2
model=cap_cmim
w=48.8e-6
l=48.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 170 0 0 {name=l28 sig_type=std_logic lab=x}
C {lab_pin.sym} 1000 230 0 0 {name=l29 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M2
l=0.13u
w=780u
ng=156
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l30 sig_type=std_logic lab=z}
C {lab_pin.sym} -20 400 0 0 {name=l31 sig_type=std_logic lab=g2}
C {lab_pin.sym} 20 430 0 0 {name=l32 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 400 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M3
l=0.13u
w=725u
ng=145
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l34 sig_type=std_logic lab=o}
C {lab_pin.sym} 180 400 0 0 {name=l35 sig_type=std_logic lab=g3}
C {lab_pin.sym} 220 430 0 0 {name=l36 sig_type=std_logic lab=z}
C {lab_pin.sym} 220 400 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=Rg3
w=1e-6
l=7.47e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 370 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 430 0 0 {name=l39 sig_type=std_logic lab=g3}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=Cdec
model=cap_cmim
w=72.97e-6
l=72.97e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 370 0 0 {name=l40 sig_type=std_logic lab=g3}
C {lab_pin.sym} 600 430 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/inductor.sym} 800 400 0 0 {name=LL
w=5.5e-6
s=2e-6
d=73.49e-6
nr_r=6
m=1
device=inductor
spiceprefix=X
}
C {lab_pin.sym} 800 370 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 430 0 0 {name=l43 sig_type=std_logic lab=o}
C {lab_pin.sym} 830 430 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RL
w=2e-6
l=8.91e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 370 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 430 0 0 {name=l46 sig_type=std_logic lab=o}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=Cout1
model=cap_cmim
w=57.68e-6
l=57.68e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 570 0 0 {name=l47 sig_type=std_logic lab=o}
C {lab_pin.sym} 0 630 0 0 {name=l48 sig_type=std_logic lab=o2}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=Cout2
model=cap_cmim
w=57.68e-6
l=57.68e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 570 0 0 {name=l49 sig_type=std_logic lab=o}
C {lab_pin.sym} 200 630 0 0 {name=l50 sig_type=std_logic lab=o2}
C {sg13g2_pr/inductor.sym} 400 600 0 0 {name=Lout
w=12e-6
s=2e-6
d=111.93e-6
nr_r=2
m=1
device=inductor
spiceprefix=X
}
C {lab_pin.sym} 400 570 0 0 {name=l51 sig_type=std_logic lab=o2}
C {lab_pin.sym} 400 630 0 0 {name=l52 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 430 630 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mref
l=0.13u
w=3.14u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l54 sig_type=std_logic lab=r}
C {lab_pin.sym} 580 600 0 0 {name=l55 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 630 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mrep
l=0.13u
w=9.07u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 780 600 0 0 {name=l59 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 820 630 0 0 {name=l60 sig_type=std_logic lab=r}
C {lab_pin.sym} 820 600 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=Rb1
w=1e-6
l=38.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 570 0 0 {name=l62 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1000 630 0 0 {name=l63 sig_type=std_logic lab=g}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rdiv1
w=1e-6
l=35.18e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 770 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 830 0 0 {name=l65 sig_type=std_logic lab=vdiv}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=Rdiv2
w=1e-6
l=119.05e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 770 0 0 {name=l66 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 200 830 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=Cdiv
model=cap_cmim
w=51.59e-6
l=51.59e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 770 0 0 {name=l68 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 400 830 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=Rb2
w=1e-6
l=38.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 770 0 0 {name=l70 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 600 830 0 0 {name=l71 sig_type=std_logic lab=g2}
C {ipin.sym} -200 0 0 0 {name=p1 lab=RFIN}
C {opin.sym} -200 100 0 0 {name=p2 lab=RFOUT}
C {ipin.sym} -200 200 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -200 300 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 400 0 0 {name=p5 lab=VSS}
