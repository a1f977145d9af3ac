* common-source stage with a resistive load and no feedback (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
XM1 RFOUT RFIN VSS VSS sg13_lv_nmos w=50e-6 l=0.13e-6 ng=10 m=1
XRL VDD RFOUT VSS rppd w=2e-6 l=2e-6 m=1 b=0
.ends
