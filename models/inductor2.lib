* Vilmar TM2 spiral inductor, lumped model

* tm2_rsheet (ohm/sq) must come from the deck. ngspice keeps the last .param of a
* name anywhere in the deck, so a default here would override a corner set above
* the include.

* spiral_ladder=1 puts every spiral in as five equal sections. ngspice keeps the last
* .param of a name, so this default beats a .param above the include. Flip it with
* alterparam and reset, or with a .param below the include.
.param spiral_ladder=0

* the silicon is the EPI layer over the bulk of the kit's openEMS stack, and h_sub is
* the depth of bulk fitted to that EM result (doc/spiral.md)
.subckt inductor2 LA LB SUB w=10e-6 s=10e-6 d=222e-6 nr_r=2 shunt=1
+ rho_sub=0.5 h_sub=27e-6 rho_epi=0.2 h_epi=3.75e-6

* constants
.param mu0=1.25663706127e-6
.param eps0=8.8541878188e-12
* numparam knows no pi
.param pi_=3.141592653589793
.param octagon={8*(sqrt(2)-1)}
* t_tm2 of xsect/sg13g2_for_EM.xs, metal7 and metal6 caps of the Magic tech file
.param t_tm2=3e-6
.param cap_area=3.233e-6
.param cap_fringe=31.175e-12
.param cap_tm1=12.965e-6
* ER of oxTopMetal2 in the kit's ITF stack
.param eps_ox=4.1
.param eps_si=11.9
* skin-effect rungs in units of r_dc and r_dc/(2 pi f0), fitted by vilmar.spiral.fit_skin_ladder
.param a1=0.4672 b1=1.505
.param a2=1.643 b2=0.33
.param a3=0.2508 b3=0.1647

* geometry
.param dout={d+2*nr_r*w+2*(nr_r-1)*s}
.param davg={(d+dout)/2}
.param fill={(dout-d)/(dout+d)}
.param track={octagon*(nr_r*(d+w)+nr_r*(nr_r-1)*(w+s))}
.param metal={track*w}
.param gaps={octagon*((nr_r-1)*(d+w)+(nr_r-1)*(nr_r-1)*(w+s))}

* series branch: L0 and the DC resistance, then the rungs that add the skin effect
.param l_series={mu0*nr_r*nr_r*davg*1.07/2*(ln(2.29/fill)+0.19*fill*fill)}
.param r_dc={tm2_rsheet*track/w}
.param f_skin={4*tm2_rsheet/(pi_*mu0*t_tm2)}
.param l_unit={r_dc/(2*pi_*f_skin)}
.param l_zero={l_series-(b1+b2+b3)*l_unit}
* each gap holds about V/nr_r, hence 1/nr_r^2
.param c_series={(nr_r-1)*w*w*cap_tm1+eps_ox*eps0*t_tm2/s*gaps/(nr_r*nr_r)}

* shunt branches, the EPI layer and the bulk as one section
.param c_ox={(metal*cap_area+2*track*cap_fringe)/2}
.param r_sub={2*(rho_sub*h_sub+rho_epi*h_epi)/metal}
.param c_sub={0.5*metal*eps_si*eps0/(h_sub+h_epi)}

* ladder sections, each 1/5 of the series branch and of both shunt ends
.param sections=5

.if (spiral_ladder)

* Each section carries sections*c_series, so the five in series give c_series
* from LA to LB. An inner tap holds the shunt ends of two sections.
Lseries1 LA s1mid {l_zero/sections}
Rseries1 s1mid s1n1 {r_dc/sections}
Rrung1s1 s1n1 s1n2 {a1*r_dc/sections}
Lrung1s1 s1n1 s1n2 {b1*l_unit/sections}
Rrung2s1 s1n2 s1n3 {a2*r_dc/sections}
Lrung2s1 s1n2 s1n3 {b2*l_unit/sections}
Rrung3s1 s1n3 tap1 {a3*r_dc/sections}
Lrung3s1 s1n3 tap1 {b3*l_unit/sections}
Cseries1 LA tap1 {sections*c_series}

Lseries2 tap1 s2mid {l_zero/sections}
Rseries2 s2mid s2n1 {r_dc/sections}
Rrung1s2 s2n1 s2n2 {a1*r_dc/sections}
Lrung1s2 s2n1 s2n2 {b1*l_unit/sections}
Rrung2s2 s2n2 s2n3 {a2*r_dc/sections}
Lrung2s2 s2n2 s2n3 {b2*l_unit/sections}
Rrung3s2 s2n3 tap2 {a3*r_dc/sections}
Lrung3s2 s2n3 tap2 {b3*l_unit/sections}
Cseries2 tap1 tap2 {sections*c_series}

Lseries3 tap2 s3mid {l_zero/sections}
Rseries3 s3mid s3n1 {r_dc/sections}
Rrung1s3 s3n1 s3n2 {a1*r_dc/sections}
Lrung1s3 s3n1 s3n2 {b1*l_unit/sections}
Rrung2s3 s3n2 s3n3 {a2*r_dc/sections}
Lrung2s3 s3n2 s3n3 {b2*l_unit/sections}
Rrung3s3 s3n3 tap3 {a3*r_dc/sections}
Lrung3s3 s3n3 tap3 {b3*l_unit/sections}
Cseries3 tap2 tap3 {sections*c_series}

Lseries4 tap3 s4mid {l_zero/sections}
Rseries4 s4mid s4n1 {r_dc/sections}
Rrung1s4 s4n1 s4n2 {a1*r_dc/sections}
Lrung1s4 s4n1 s4n2 {b1*l_unit/sections}
Rrung2s4 s4n2 s4n3 {a2*r_dc/sections}
Lrung2s4 s4n2 s4n3 {b2*l_unit/sections}
Rrung3s4 s4n3 tap4 {a3*r_dc/sections}
Lrung3s4 s4n3 tap4 {b3*l_unit/sections}
Cseries4 tap3 tap4 {sections*c_series}

Lseries5 tap4 s5mid {l_zero/sections}
Rseries5 s5mid s5n1 {r_dc/sections}
Rrung1s5 s5n1 s5n2 {a1*r_dc/sections}
Lrung1s5 s5n1 s5n2 {b1*l_unit/sections}
Rrung2s5 s5n2 s5n3 {a2*r_dc/sections}
Lrung2s5 s5n2 s5n3 {b2*l_unit/sections}
Rrung3s5 s5n3 LB {a3*r_dc/sections}
Lrung3s5 s5n3 LB {b3*l_unit/sections}
Cseries5 tap4 LB {sections*c_series}

* shunt=0 leaves these out, as in the pi below
.if (shunt)
CoxLA LA oxLA {c_ox/sections}
RsubLA oxLA SUB {sections*r_sub}
CsubLA oxLA SUB {c_sub/sections}
Coxtap1 tap1 oxtap1 {2*c_ox/sections}
Rsubtap1 oxtap1 SUB {sections*r_sub/2}
Csubtap1 oxtap1 SUB {2*c_sub/sections}
Coxtap2 tap2 oxtap2 {2*c_ox/sections}
Rsubtap2 oxtap2 SUB {sections*r_sub/2}
Csubtap2 oxtap2 SUB {2*c_sub/sections}
Coxtap3 tap3 oxtap3 {2*c_ox/sections}
Rsubtap3 oxtap3 SUB {sections*r_sub/2}
Csubtap3 oxtap3 SUB {2*c_sub/sections}
Coxtap4 tap4 oxtap4 {2*c_ox/sections}
Rsubtap4 oxtap4 SUB {sections*r_sub/2}
Csubtap4 oxtap4 SUB {2*c_sub/sections}
CoxLB LB oxLB {c_ox/sections}
RsubLB oxLB SUB {sections*r_sub}
CsubLB oxLB SUB {c_sub/sections}
.endif

.else

Lseries LA mid {l_zero}
Rseries mid n1 {r_dc}
Rrung1 n1 n2 {a1*r_dc}
Lrung1 n1 n2 {b1*l_unit}
Rrung2 n2 n3 {a2*r_dc}
Lrung2 n2 n3 {b2*l_unit}
Rrung3 n3 LB {a3*r_dc}
Lrung3 n3 LB {b3*l_unit}
Cseries LA LB {c_series}

* shunt=0 leaves these out of the expanded netlist
.if (shunt)
Cox1 LA ox1 {c_ox}
Rsub1 ox1 SUB {r_sub}
Csub1 ox1 SUB {c_sub}
Cox2 LB ox2 {c_ox}
Rsub2 ox2 SUB {r_sub}
Csub2 ox2 SUB {c_sub}
.endif

.endif

.ends inductor2

* the kit's inductor symbol and its LVS deck name the device inductor
.subckt inductor LA LB SUB w=10e-6 s=10e-6 d=222e-6 nr_r=2 shunt=1
+ rho_sub=0.5 h_sub=27e-6 rho_epi=0.2 h_epi=3.75e-6
Xmodel LA LB SUB inductor2 w={w} s={s} d={d} nr_r={nr_r} shunt={shunt}
+ rho_sub={rho_sub} h_sub={h_sub} rho_epi={rho_epi} h_epi={h_epi}
.ends inductor
