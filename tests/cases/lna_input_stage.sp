* LNA input stage, ideal small-signal elements
.param gm=48m cgs=150f cgd=86f gds=5.9m rfb=600 lg=0.52n ls=0.13n rpar=1
.param gamma=1 rs=50
.temp 16.85

* input stage of Fig. 2 in Hung et al., with the load ZL at X
.subckt stage a x
lg a mid {lg}
rpar mid g {rpar}
cgs g s {cgs}
cgd g x {cgd}
ls s 0 {ls}
rfb g x {rfb}
gm1 x s g s {gm}
* gds belongs to M1, whose channel noise is rn below, so it is kept noiseless
rds x s {1/gds} noisy=0
* drain noise 4kT gamma gm from rn, with gn cancelling its conductance
rn x s {1/(gamma*gm)}
gn x s x s {-gamma*gm}
* load ZL, noiseless because it stands for the next stage
lload x tap 6.9n
rtap tap 0 2 noisy=0
cload x 0 0.4p
rload x 0 400 noisy=0
.ends

* 1 A into the input, so V(ina) reads Zin
iin 0 ina dc 0 ac 1
xzin ina xa stage

* 1 V behind Rs, so V(xb) reads V(X)/Vs
vs src 0 dc 0 ac 1
rs src inb {rs}
xgain inb xb stage

.control
set num_threads=1
set filetype=ascii
ac lin 6 1g 6g
write lna_input_stage.raw v(ina) v(xb)
set appendwrite
noise v(xb) vs lin 6 1g 6g 1
setplot noise1
write lna_input_stage.raw all
.endc
.end
