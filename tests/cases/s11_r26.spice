* one-port case for the S11 check: 26 ohm from RFIN to VSS, |S11| = |26 - 50| / (26 + 50)
.subckt lna RFIN RFOUT IBIAS VDD VSS
Rload RFIN VSS 26
* a path for the bench's IBIAS current, which puts IBIAS at 0.6 V
Rbias IBIAS VSS 6k
.ends
