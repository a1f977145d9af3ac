* resistive divider in place of the LNA, series r_series and shunt r_shunt (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
rseries RFIN RFOUT {r_series}
rshunt RFOUT VSS {r_shunt}
* IBIAS and VDD need a DC path
rbias IBIAS VSS 1k
rsupply VDD VSS 1k
.ends
