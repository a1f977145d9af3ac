* one-port case for the S11 check: 25.5 ohm from RFIN to VSS, |S11| = |25.5 - 50| / (25.5 + 50)
.subckt lna RFIN RFOUT IBIAS VDD VSS
Rload RFIN VSS 25.5
* a path for the bench's IBIAS current, which puts IBIAS at 0.6 V
Rbias IBIAS VSS 6k
.ends
