* Stage 1 bias: M1 current and gm from the mirror at the ends of the IBIAS range
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param ibias=100u
* sizes as in lna_stage1.sch and lna_m1.sch, M1's drain held at 0.6 V
xm1 x g 0 0 sg13_lv_nmos w=300u l=0.13u ng=60 m=1
xmref ib ib 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xrb g ib 0 rppd w=1e-6 l=38.4e-6 b=0 m=1
iref 0 ib {ibias}
vx x 0 0.6
.control
set num_threads=1
echo "ibias_ua vgs_v id1_ma gm1_ms ratio"
foreach i 90 100 110
  alterparam ibias=$i*1e-6
  reset
  op
  let id1 = -i(vx) * 1e3
  let gm1 = @n.xm1.nsg13_lv_nmos[gm] * 1e3
  let ratio = id1 / $i * 1e3
  echo "$i $&v(g) $&id1 $&gm1 $&ratio"
end
.endc
.end
