v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LNA S-parameters from 0.1 to 20 GHz between 50 ohm ports, spirals as pi and ladder} -440 -380 0 0 0.4 0.4 {}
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
C {vsource.sym} -200 130 0 0 {name=Vin value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {lab_pin.sym} -200 100 0 0 {name=p8 sig_type=std_logic lab=rfin}
C {gnd.sym} -200 160 0 0 {name=l3 lab=0}
C {vsource.sym} 200 130 0 0 {name=Vout value="dc 0 ac 0 portnum 2 z0 50" savecurrent=false}
C {lab_pin.sym} 200 100 2 0 {name=p9 sig_type=std_logic lab=rfout}
C {gnd.sym} 200 160 0 0 {name=l4 lab=0}
C {code_shown.sym} -440 -340 0 0 {name=analysis only_toplevel=false value="* Bias nodes near their true operating point, so that ngspice cannot settle on a false one.
* The values are plain volts, because ngspice 45 stops with a syntax error on an expression
* for a node that the netlist lacks.
.nodeset v(ibias)=0.67 v(xdut.g)=0.67 v(xdut.r)=0.32 v(xdut.vdiv)=1.09 v(xdut.g2)=1.09
.control
set num_threads=1
set filetype=ascii
op
write op.raw all
* every spiral as a single pi section
sp lin 399 0.1g 20g
* wrs2p takes the reference resistance from a vector
let rbase = 50
wrs2p sparams.s2p
* every spiral as a five-section ladder, which needs the circuit read again
alterparam spiral_ladder=1
reset
op
write op_ladder.raw all
sp lin 399 0.1g 20g
let rbase = 50
wrs2p sparams_ladder.s2p
.endc"}
