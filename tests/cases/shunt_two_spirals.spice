* two spirals of lna as vilmar extract wrote them, beside a transistor, a MIM cap and wiring on their nets
.subckt lna RFIN RFOUT IBIAS VDD VSS
X8 vilmar_L2_LA vilmar_L3_LB vilmar_L1_LA VSS sg13_lv_nmos w=270.04u l=0.13u ng=86 ad=52.2496p pd=309.6u as=51.3076p ps=302.72u
X120 vilmar_L1_LA a_54039_50564# cap_cmim l=48.8u w=48.8u
C160 vilmar_L1_LA VSS 0.10352p $ **FLOATING
C161 vilmar_L2_LA VSS 26.2233f $ **FLOATING
* L1: w 6.5 um, s 2 um, d 97.23 um, 5 turns, read from the drawn metal
XL1 vilmar_L1_LA vilmar_L1_LB VSS inductor w=6.5e-6 s=2e-6 d=97.23e-6 nr_r=5 shunt=0
CL1oxa vilmar_L1_LA L1_suba 9.51183e-14
RL1suba L1_suba VSS 1921.4
CL1suba L1_suba VSS 2.54125e-14
CL1oxb vilmar_L1_LB L1_subb 9.51183e-14
RL1subb L1_subb VSS 1921.4
CL1subb L1_subb VSS 2.54125e-14
* L2: w 5 um, s 2 um, d 30.21 um, 1 turns, read from the drawn metal
XL2 vilmar_L2_LA VSS VSS inductor w=5e-6 s=2e-6 d=30.21e-6 nr_r=1 shunt=0
CL2oxa vilmar_L2_LA L2_suba 4.5804e-15
RL2suba L2_suba VSS 48853.4
CL2suba L2_suba VSS 9.99473e-16
CL2oxb VSS L2_subb 4.5804e-15
RL2subb L2_subb VSS 48853.4
CL2subb L2_subb VSS 9.99473e-16
.ends
