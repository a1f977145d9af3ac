* series RLC between the ports in place of the LNA (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
rseries RFIN a 5
lseries a b 2n
cseries b RFOUT 0.5p
* IBIAS and VDD need a DC path
rbias IBIAS VSS 1k
rsupply VDD VSS 1k
.ends
