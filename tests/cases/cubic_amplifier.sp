* cubic amplifier y = a1 x - a3 x^3 in place of the LNA (a test network, not a block)
.param cubic_a1=4 cubic_a3=50
.subckt lna RFIN RFOUT IBIAS VDD VSS
rinput RFIN VSS 50
bcubic RFOUT VSS v={cubic_a1}*v(RFIN,VSS) - {cubic_a3}*v(RFIN,VSS)*v(RFIN,VSS)*v(RFIN,VSS)
* IBIAS and VDD need a DC path
rbias IBIAS VSS 1k
rsupply VDD VSS 1k
.ends
