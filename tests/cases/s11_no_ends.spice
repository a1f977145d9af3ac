* the 97 ohm case cut short before its .ends
.subckt lna RFIN RFOUT IBIAS VDD VSS
Rload RFIN VSS 97
Rbias IBIAS
