* Lone spirals in the single pi and the five-section ladder
.include ../../models/inductor2.lib
.param tm2_rsheet=0.011

* lna_spiral2 and the kit symbol's default with the ends' shunts off, the default tied against SUB,
* and the default with LB grounded
X1 a1 0 0 inductor2 w=8e-6 s=2.1e-6 d=80e-6 nr_r=2 shunt=0
X2 a2 0 0 inductor2 w=10e-6 s=10e-6 d=222e-6 nr_r=2 shunt=0
X3 t t 0 inductor2 w=10e-6 s=10e-6 d=222e-6 nr_r=2
X4 b 0 0 inductor2 w=10e-6 s=10e-6 d=222e-6 nr_r=2
V1 a1 0 dc 0 ac 1
V2 a2 0 dc 0 ac 1
V3 t 0 dc 0 ac 1
V4 b 0 dc 0 ac 1

.control
set num_threads=1
set numdgt=12

* single pi
ac lin 1 1e8 1e8
let l1_pi = imag(-1/i(v1))/(2*pi*1e8)
let l2_pi = imag(-1/i(v2))/(2*pi*1e8)
let c3_pi = -imag(i(v3))/(2*pi*1e8)
let l4_pi = imag(-1/i(v4))/(2*pi*1e8)
print l1_pi l2_pi c3_pi l4_pi
ac lin 1 1e10 1e10
let q4_pi = imag(i(v4))/real(-i(v4))
print q4_pi

* ladder
alterparam spiral_ladder=1
reset
ac lin 1 1e8 1e8
let l1_ladder = imag(-1/i(v1))/(2*pi*1e8)
let l2_ladder = imag(-1/i(v2))/(2*pi*1e8)
let c3_ladder = -imag(i(v3))/(2*pi*1e8)
let l4_ladder = imag(-1/i(v4))/(2*pi*1e8)
print l1_ladder l2_ladder c3_ladder l4_ladder
ac lin 1 1e10 1e10
let q4_ladder = imag(i(v4))/real(-i(v4))
print q4_ladder
listing expand
.endc
.end
