* parallel RLC tank from the through line to ground in place of the LNA (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
* a 0 V source ties the ports together, because a resistor of 0 ohm is not accepted
vthrough RFIN RFOUT 0
rshunt RFOUT VSS 200
lshunt RFOUT VSS 1n
cshunt RFOUT VSS 0.8p
* IBIAS and VDD need a DC path
rbias IBIAS VSS 1k
rsupply VDD VSS 1k
.ends
