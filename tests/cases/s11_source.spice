* an ideal source inside the block, which the check refuses
.subckt lna RFIN RFOUT IBIAS VDD VSS
Rload RFIN VSS 97
Vbias IBIAS VSS 0.6
.ends
