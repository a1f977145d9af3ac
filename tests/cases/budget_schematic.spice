* a small schematic in LVS form with the nets of the budget's entries
.subckt lna RFIN RFOUT IBIAS VDD VSS
CCin1 a RFIN cap_cmim w=50e-6 l=50e-6 m=1
LLg a g VSS inductor w=12e-6 s=2e-6 d=170e-6 nr_r=2 m=1
MM1 x g s1 VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
LLs s1 VSS VSS inductor w=5e-6 s=2e-6 d=30e-6 nr_r=1 m=1
RRb1 IBIAS g 1k $SUB=VSS $[rppd] w=1e-6 l=2e-6 b=0 m=1
LLL VDD x VSS inductor w=5.5e-6 s=2e-6 d=73e-6 nr_r=6 m=1
CCout1 x RFOUT cap_cmim w=50e-6 l=50e-6 m=1
.ends
