* the schematic of the small own extraction, in LVS form
.subckt lna RFIN RFOUT IBIAS VDD VSS
MM1 x g y VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
LLout y RFOUT VSS inductor w=5e-6 s=2e-6 d=30e-6 nr_r=1 m=1
RRb RFIN g 1k $SUB=VSS $[rppd] w=1e-6 l=2e-6 b=0 m=1
.ends
