* a cut-down LNA for the leads tests, in the form xschem writes
.subckt lna RFIN RFOUT IBIAS VDD VSS
XCin1 a RFIN cap_cmim w=57.68e-6 l=57.68e-6 m=1
XCin2 a RFIN cap_cmim w=57.68e-6 l=57.68e-6 m=1
XLg a g VSS inductor w=12e-6 s=2e-6 d=169.71e-6 nr_r=2 m=1
XM1 x g s1 VSS sg13_lv_nmos w=12.56u l=0.13u ng=4 m=1
XLs s1 VSS VSS inductor w=5e-6 s=2e-6 d=30.21e-6 nr_r=1 m=1
XRL VDD x VSS rppd w=2e-6 l=8.91e-6 m=1 b=0
XLout x RFOUT VSS inductor w=12e-6 s=2e-6 d=111.93e-6 nr_r=2 m=1
.ends
