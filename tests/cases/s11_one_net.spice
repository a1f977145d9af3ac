* the 97 ohm case with an instance line that lost its second net
.subckt lna RFIN RFOUT IBIAS VDD VSS
Rload RFIN
Rbias IBIAS VSS 6k
.ends
