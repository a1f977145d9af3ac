* the cut-down LNA as vilmar extract writes it, Magic's drain and source swapped on M1
.subckt lna RFIN RFOUT IBIAS VDD VSS
X3 vilmar_L1_LA vilmar_L2_LB a_50_60# VSS sg13_lv_nmos w=12.56u l=0.13u ng=4 ad=2p pd=8u as=3p ps=9u
X7 vilmar_L2_LA RFIN cap_cmim l=57.68u w=57.68u
X9 vilmar_L2_LA RFIN cap_cmim l=57.68u w=57.68u
X12 VDD a_50_60# VSS rppd l=8.91u w=2u
C0 vilmar_L2_LA VSS 10f
C1 vilmar_L1_LA VSS 5f
C2 RFIN VSS 20f
XL1 vilmar_L1_LA VSS VSS inductor w=5e-6 s=2e-6 d=30.21e-6 nr_r=1 shunt=0
CL1oxa vilmar_L1_LA L1_suba 4.5804e-15
RL1suba L1_suba VSS 48853.4
CL1suba L1_suba VSS 9.99473e-16
CL1oxb VSS L1_subb 4.5804e-15
RL1subb L1_subb VSS 48853.4
CL1subb L1_subb VSS 9.99473e-16
XL2 vilmar_L2_LA vilmar_L2_LB VSS inductor w=12e-6 s=2e-6 d=169.71e-6 nr_r=2 shunt=0
CL2oxa vilmar_L2_LA L2_suba 6.55958e-14
RL2suba L2_suba VSS 1831.08
CL2suba L2_suba VSS 2.66661e-14
CL2oxb vilmar_L2_LB L2_subb 6.55958e-14
RL2subb L2_subb VSS 1831.08
CL2subb L2_subb VSS 2.66661e-14
XL3 a_50_60# RFOUT VSS inductor w=12e-6 s=2e-6 d=111.93e-6 nr_r=2 shunt=0
.ends
