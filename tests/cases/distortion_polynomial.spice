* polynomial transconductor with capacitive input and a load that differs at the sum and difference frequencies (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
XM1 RFOUT RFIN VSS VSS sg13_lv_nmos w=10e-6 l=0.13e-6 ng=2 m=1
XCshunt RFOUT VSS cap_cmim w=22.36e-6 l=22.36e-6 m=1
XRseries RFOUT mid VSS rppd w=1e-6 l=0.2e-6 m=1 b=0
XCseries mid VSS cap_cmim w=282.8e-6 l=282.8e-6 m=1
* IBIAS and VDD need a DC path
XRbias IBIAS VSS VSS rppd w=1e-6 l=4e-6 m=1 b=0
XRsupply VDD VSS VSS rppd w=1e-6 l=4e-6 m=1 b=0
.ends
