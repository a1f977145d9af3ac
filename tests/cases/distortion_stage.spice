* common-source stage of one sg13_lv_nmos with a source spiral, its gate biased from IBIAS (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
XCin RFIN g cap_cmim w=40e-6 l=40e-6 m=1
XRbias IBIAS VSS VSS rppd w=1e-6 l=19.2e-6 m=1 b=0
XRgate IBIAS g VSS rppd w=1e-6 l=38.4e-6 m=1 b=0
XM1 x g s VSS sg13_lv_nmos w=50e-6 l=0.13e-6 ng=10 m=1
XLs s VSS VSS inductor w=4.5e-6 s=2e-6 d=27.12e-6 nr_r=1 m=1
XRL VDD x VSS rppd w=2e-6 l=1.2e-6 m=1 b=0
XCout x RFOUT cap_cmim w=40e-6 l=40e-6 m=1
.ends
