v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA two-tone test at 3.99 and 4.01 GHz, -30 dBm a tone from 50 ohm} -440 -380 0 0 0.4 0.4 {}
C {design/lna/lna.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=p1 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 80 0 2 0 {name=p2 sig_type=std_logic lab=rfout}
C {lab_pin.sym} -80 40 0 0 {name=p3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -80 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 80 0 0 {name=l1 lab=0}
C {vsource.sym} -400 30 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 0 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 60 0 0 {name=l2 lab=0}
C {isource.sym} -300 30 0 0 {name=Iref value=\{ibias\}}
C {lab_pin.sym} -300 0 0 0 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 60 0 0 {name=p7 sig_type=std_logic lab=ibias}
C {vsource.sym} -260 330 0 0 {name=Vlow value="dc 0 sin(0 \{tone_amp\} \{tone_low\})" savecurrent=false}
C {gnd.sym} -260 360 0 0 {name=l3 lab=0}
C {lab_pin.sym} -260 300 0 0 {name=p8 sig_type=std_logic lab=mid}
C {vsource.sym} -260 230 0 0 {name=Vhigh value="dc 0 sin(0 \{tone_amp\} \{tone_high\})" savecurrent=false}
C {lab_pin.sym} -260 260 0 0 {name=p9 sig_type=std_logic lab=mid}
C {lab_pin.sym} -260 200 0 0 {name=p10 sig_type=std_logic lab=src}
C {res.sym} -180 130 0 0 {name=Rsrc value=50 m=1}
C {lab_pin.sym} -180 160 0 0 {name=p11 sig_type=std_logic lab=src}
C {lab_pin.sym} -180 100 0 0 {name=p12 sig_type=std_logic lab=rfin}
C {res.sym} 180 130 0 0 {name=Rload value=50 m=1}
C {lab_pin.sym} 180 100 2 0 {name=p13 sig_type=std_logic lab=rfout}
C {gnd.sym} 180 160 0 0 {name=l4 lab=0}
C {code_shown.sym} -440 -340 0 0 {name=analysis only_toplevel=false value="* tones on a 10 MHz grid, the window a whole number of 100 ns periods
.param tone_low=3.99g tone_high=4.01g pin_dbm=-30 rsource=50
.param settle=5n window=100n tstep=2.5p
* the EMF whose available power is pin_dbm
.param tone_amp=\{2*sqrt(2*rsource*1e-3*pow(10, pin_dbm/10))\}
.csparam tone_low=\{tone_low\}
.csparam tone_high=\{tone_high\}
.csparam pin_dbm=\{pin_dbm\}
.csparam settle=\{settle\}
.csparam tstop=\{settle+window\}
.csparam tstep=\{tstep\}
* Bias nodes near their true operating point, so that ngspice cannot settle on a false one.
* The values are plain volts, because ngspice 45 stops with a syntax error on an expression
* for a node that the netlist lacks.
.nodeset v(ibias)=0.67 v(xdut.g)=0.67 v(xdut.r)=0.32 v(xdut.vdiv)=1.09 v(xdut.g2)=1.09
.control
set num_threads=1
set filetype=ascii
* write the operating point before save narrows the vectors kept
op
write op.raw all
save v(rfin) v(rfout)
tran $&tstep $&tstop $&settle $&tstep
linearize v(rfin) v(rfout)
write iip3.raw v(rfin) v(rfout)
* print the tones in full, because echo rounds them to six digits and can hide a tone off its bin
set numdgt=15
print tone_low > tones.txt
print tone_high >> tones.txt
print pin_dbm >> tones.txt
.endc"}
