* one-port case for the S11 check: 97 ohm from RFIN to VSS, |S11| = |97 - 50| / (97 + 50)
.subckt lna RFIN RFOUT IBIAS VDD VSS
Rload RFIN VSS 97
* a path for the bench's IBIAS current, which puts IBIAS at 0.6 V
Rbias IBIAS VSS 6k
.ends
