* transconductance amplifier with gate-drain feedback in place of the LNA (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
rin RFIN VSS 200
cgs RFIN VSS 0.2p
cgd RFIN RFOUT 0.05p
gamp RFOUT VSS RFIN VSS 0.1
rds RFOUT VSS 500
* IBIAS and VDD need a DC path
rbias IBIAS VSS 1k
rsupply VDD VSS 1k
.ends
