* one-port case for the S11 check: 50 ohm and 1 nH in series from RFIN to VSS, worst at the top of the band
.subckt lna RFIN RFOUT IBIAS VDD VSS
Rload RFIN mid 50
Lload mid VSS 1n
Rbias IBIAS VSS 6k
.ends
