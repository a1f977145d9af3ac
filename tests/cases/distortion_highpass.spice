* a transconductor coupled to RFOUT through a small capacitor, so its gain rises with frequency (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
XM1 x RFIN VSS VSS sg13_lv_nmos w=10e-6 l=0.13e-6 ng=2 m=1
XCout x RFOUT cap_cmim w=10e-6 l=10e-6 m=1
.ends
