* Spiral shunt branch: a plain oxide capacitor against oxide C in series with substrate R
.param lt=3n rp=905 cox=40f rsub=500 cres=487.8f
* 3 nH tank of Q 12 at 4 GHz, tuned with the plain capacitor
ia 0 a ac 1
la a 0 {lt}
rpa a 0 {rp}
cra a 0 {cres}
coa a 0 {cox}
* the same tank with the substrate resistor in the branch
ib 0 b ac 1
lb b 0 {lt}
rpb b 0 {rp}
crb b 0 {cres}
cob b bs {cox}
rsb bs 0 {rsub}
.control
set num_threads=1
echo "frequency_hz re_plain_ohm re_lossy_ohm im_plain_ohm im_lossy_ohm"
foreach f 100e6 2e9 4e9 6e9
  ac lin 1 $f $f
  let plain_re = real(v(a))
  let lossy_re = real(v(b))
  let plain_im = imag(v(a))
  let lossy_im = imag(v(b))
  echo "$f $&plain_re $&lossy_re $&plain_im $&lossy_im"
  destroy
end
.endc
.end
