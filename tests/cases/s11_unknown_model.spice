* a resistor of a model that neither the kit nor models/inductor2.lib defines, so ngspice stops
.subckt lna RFIN RFOUT IBIAS VDD VSS
XRload RFIN VSS VSS nomodel w=1e-6 l=10e-6
Rbias IBIAS VSS 6k
.ends
