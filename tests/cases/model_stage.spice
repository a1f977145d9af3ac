* common-source stage with shunt feedback, a source spiral and a resistive load (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
XCin RFIN g cap_cmim w=40e-6 l=40e-6 m=1
XM1 d g s VSS sg13_lv_nmos w=100e-6 l=0.13e-6 ng=20 m=1
XLs s VSS VSS inductor w=12e-6 s=2e-6 d=100e-6 nr_r=1 m=1
XRfb d g VSS rppd w=2e-6 l=4e-6 m=1 b=0
XRL VDD d VSS rppd w=2e-6 l=1.5e-6 m=1 b=0
XCout d RFOUT cap_cmim w=40e-6 l=40e-6 m=1
* IBIAS needs a DC path
XRbias IBIAS VSS VSS rppd w=1e-6 l=20e-6 m=1 b=0
.ends
