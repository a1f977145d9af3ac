* M1 first estimate: current density and gm/ID of sg13_lv_nmos at L = 0.13 um
.lib cornerMOSlv.lib mos_tt
.param vgs=0.55
vds d 0 0.6
vgs g 0 {vgs}
xm1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
.control
set num_threads=1
echo "vgs_v id_per_w_ua_um gm_per_w_ms_um gm_over_id_per_v"
foreach v 0.50 0.55 0.60 0.65
  alterparam vgs=$v
  reset
  op
  let density = -i(vds) / 10 * 1e6
  let gm = @n.xm1.nsg13_lv_nmos[gm] / 10 * 1e3
  let ratio = gm / density * 1e3
  echo "$v $&density $&gm $&ratio"
end
.endc
.end
