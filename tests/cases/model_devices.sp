* linear stand-ins for the kit's devices, sized by the parameters the test passes (a test network, not a model)

* MOS: transconductances as G elements, so that only the channel source adds noise
.subckt sg13_lv_nmos d g s b w=1e-6 l=0.13e-6 ng=1 m=1
Gm d s g s {gm_w*w}
Gmb d s b s {gmb_w*w}
Gds d s d s {gds_w*w}
Cgs g s {cgs_w*w}
Cgd g d {cgd_w*w}
Cgb g b {cgb_w*w}
Cdb d b {cdb_w*w}
Csb s b {csb_w*w}
* copy the short-circuit noise current of 1/(gamma gm) into the channel
Rchannel quiet 0 {1/(gamma*gm_w*w)}
Vchannel quiet 0 0
Fchannel d s Vchannel 1
.ends

.subckt rppd p n sub w=1e-6 l=1e-6 b=0 m=1
R1 p n {rsq*l/w}
.ends

.subckt cap_cmim p n w=1e-6 l=1e-6 m=1
C1 p n {carea*w*l}
.ends
