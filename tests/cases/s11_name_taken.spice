* a capacitor in LVS form whose subcircuit call would take the name of another instance
.subckt lna RFIN RFOUT IBIAS VDD VSS
CCin RFIN VSS cap_cmim w=40e-6 l=40e-6 m=1
XCCin RFIN VSS cap_cmim w=40e-6 l=40e-6 m=1
Rbias IBIAS VSS 6k
.ends
