* the 97 ohm case with RFIN and RFOUT swapped in the port list
.subckt lna RFOUT RFIN IBIAS VDD VSS
Rload RFIN VSS 97
Rbias IBIAS VSS 6k
.ends
