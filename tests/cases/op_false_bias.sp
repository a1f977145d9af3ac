* diode bias with a weak negative pull, and a transconductor that follows the bias voltage, in place of the LNA (a test network, not a block)
* The pull outweighs the diode at 0 V, so ngspice's first step from 0 V lands on the false root near -3 MV.
* A node set near 0.6 V on IBIAS leads it to the true root, where the diode carries IBIAS.
.param false_is=1e-14 false_vt=0.025852 false_pull=-33p false_gm=0.168
.subckt lna RFIN RFOUT IBIAS VDD VSS
bdiode IBIAS VSS i={false_is}*(exp(v(IBIAS,VSS)/{false_vt})-1)
gpull IBIAS VSS IBIAS VSS {false_pull}
rinput RFIN VSS 100
routput RFOUT VSS 100
rfeedback RFIN RFOUT 10k
* transconductance of false_gm a volt of bias, driven into RFOUT
bamp VSS RFOUT i={false_gm}*v(IBIAS,VSS)*v(RFIN,VSS)
rsupply VDD VSS 1k
.ends
