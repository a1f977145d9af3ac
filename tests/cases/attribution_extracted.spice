* small own extraction: one MOS with drain and source swapped, a spiral with its shunt, four Magic wiring caps
.subckt lna RFIN RFOUT IBIAS VDD VSS
X0 vilmar_L1_LA a_30_40# a_10_20# VSS sg13_lv_nmos w=10u l=0.13u ng=2
XL1 vilmar_L1_LA RFOUT VSS inductor w=5e-6 s=2e-6 d=30e-6 nr_r=1 shunt=0
CL1oxa vilmar_L1_LA L1_suba 1e-15
RL1suba L1_suba VSS 1000
X5 RFIN a_30_40# VSS rppd l=2u w=1u
C0 vilmar_L1_LA VSS 30f
C1 vilmar_L1_LA a_30_40# 5f
C2 RFIN VSS 25f
C12 a_30_40# VSS 1f
.ends
