* a lone transconductor from RFIN into RFOUT (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
XM1 RFOUT RFIN VSS VSS sg13_lv_nmos w=10e-6 l=0.13e-6 ng=2 m=1
.ends
