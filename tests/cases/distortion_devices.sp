* polynomial stand-ins for the kit's devices, set by the parameters that the test passes (a test network, not a model)

* MOS: a channel current that is a known cubic of vgs and vds about zero bias, and two linear capacitors
.subckt sg13_lv_nmos d g s b w=1e-6 l=0.13e-6 ng=1 m=1
Bchannel d s I = {poly_g1}*v(g,s) + {poly_gd}*v(d,s)
+ + {poly_c20}*v(g,s)*v(g,s) + {poly_c11}*v(g,s)*v(d,s) + {poly_c02}*v(d,s)*v(d,s)
+ + {poly_c30}*v(g,s)*v(g,s)*v(g,s) + {poly_c21}*v(g,s)*v(g,s)*v(d,s)
+ + {poly_c12}*v(g,s)*v(d,s)*v(d,s) + {poly_c03}*v(d,s)*v(d,s)*v(d,s)
Cgs g s {poly_cgs}
Cgd g d {poly_cgd}
.ends

.subckt rppd p n sub w=1e-6 l=1e-6 b=0 m=1
R1 p n {rsq*l/w}
.ends

.subckt cap_cmim p n w=1e-6 l=1e-6 m=1
C1 p n {carea*w*l}
.ends
