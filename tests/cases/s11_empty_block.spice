* an lna subcircuit with no instance
.subckt lna RFIN RFOUT IBIAS VDD VSS
.ends
