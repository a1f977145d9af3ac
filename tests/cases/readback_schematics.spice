* Schematics of the planted read-back cases

.subckt cap_square A B
CC1 A B cap_cmim w=36.5e-6 l=36.5e-6 m=1
.ends

.subckt cap_and_resistor A B VSS
CC1 A B cap_cmim w=36.5e-6 l=36.5e-6 m=1
RR1 A B 1k $SUB=VSS $[rppd] w=1e-6 l=10e-6 b=0 m=1
.ends

.subckt caps_in_order A B
CC1 A B cap_cmim w=20e-6 l=30e-6 m=1
CC2 A B cap_cmim w=25e-6 l=40e-6 m=1
.ends

.subckt caps_reversed A B
CC1 A B cap_cmim w=25e-6 l=40e-6 m=1
CC2 A B cap_cmim w=20e-6 l=30e-6 m=1
.ends

.subckt caps_sides_swapped A B
CC1 A B cap_cmim w=40e-6 l=25e-6 m=1
CC2 A B cap_cmim w=30e-6 l=20e-6 m=1
.ends

.subckt caps_sides_crossed A B
CC1 A B cap_cmim w=20e-6 l=40e-6 m=1
CC2 A B cap_cmim w=25e-6 l=30e-6 m=1
.ends

.subckt nmos4 D G S VSS
MM1 D G S VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
.ends

.subckt pmos4 D G S VDD
MM1 D G S VDD sg13_lv_pmos w=12u l=0.13u ng=4 m=1
.ends

.subckt spiral3 A B VSS
LL1 A B VSS inductor w=6e-6 s=2.1e-6 d=70e-6 nr_r=3 m=1
.ends

.subckt spiral1 A B VSS
LL1 A B VSS inductor w=5.5e-6 s=2e-6 d=31.85e-6 nr_r=1 m=1
.ends

.subckt resistors_in_series A B VSS
RR1 A mid 1k $SUB=VSS $[rppd] w=1e-6 l=12.8e-6 b=0 m=1
RR2 mid B 1k $SUB=VSS $[rppd] w=1e-6 l=12.8e-6 b=0 m=1
.ends

.subckt caps_twice A B
XC1 A B cap_square m=2
.ends

.subckt unknown_model A B
DD1 A B dantenna m=1
.ends
