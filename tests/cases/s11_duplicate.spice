* the 97 ohm case with a second instance of the same name, which would hide the first
.subckt lna RFIN RFOUT IBIAS VDD VSS
Rload RFIN VSS 97
Rbias IBIAS VSS 6k
RLOAD RFIN VSS 50
.ends
