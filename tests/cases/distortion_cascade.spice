* two transconductors in cascade through a resistor (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
XM1 mid RFIN VSS VSS sg13_lv_nmos w=10e-6 l=0.13e-6 ng=2 m=1
XRmid mid VSS VSS rppd w=1e-6 l=0.2e-6 m=1 b=0
XM2 RFOUT mid VSS VSS sg13_lv_nmos w=10e-6 l=0.13e-6 ng=2 m=1
.ends
