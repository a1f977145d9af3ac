* lna_spiral2 as vilmar extract wrote it from the generated layout, kept as a case for the shunt check
.subckt lna_spiral2 A B VSS
C0 A B 0.22789f
C1 B VSS 0.51413f
C2 A VSS 0.51413f
* L1: w 8 um, s 2.1 um, d 80 um, 2 turns, read from the drawn metal
XL1 A B VSS inductor w=8e-6 s=2.1e-6 d=80e-6 nr_r=2 shunt=0
CL1oxa A L1_suba 2.86761e-14
RL1suba L1_suba VSS 5479.51
CL1suba L1_suba VSS 8.91095e-15
CL1oxb B L1_subb 2.86761e-14
RL1subb L1_subb VSS 5479.51
CL1subb L1_subb VSS 8.91095e-15
.ends
