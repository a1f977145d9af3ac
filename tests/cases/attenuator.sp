* matched resistive T attenuator of loss_db in place of the LNA (a test network, not a block)
.subckt lna RFIN RFOUT IBIAS VDD VSS
.param k={pow(10, loss_db/20)}
rseries1 RFIN mid {50*(k-1)/(k+1)}
rseries2 mid RFOUT {50*(k-1)/(k+1)}
rshunt mid VSS {100*k/(k*k-1)}
* IBIAS and VDD need a DC path
rbias IBIAS VSS 1k
rsupply VDD VSS 1k
.ends
