* the 97 ohm case under another subcircuit name
.subckt amplifier RFIN RFOUT IBIAS VDD VSS
Rload RFIN VSS 97
Rbias IBIAS VSS 6k
.ends
