indfold LNA noise, gain and match at 2.44 GHz, RF pair gate as the output

* supply and replica current
vdd vdd 0 {vdd}
ibias vdd ilna dc 100u

* RF source at 290 K, 50 ohm at 0 V DC
vsrc src 0 dc 0 ac 1
rsrc src pad 50 temp=16.85

* pad, ESD and LNA
xpad pad vdd 0 pad_esd
xlna pad rflna ilna vdd 0 lna

* RF pair stand-in
* The source is grounded here, so the gate shows more capacitance than the folded pair, whose
* source follows through the tail tank.
xcrf rflna g3 cap_cmim w=25.8u l=25.8u
vbrf vbrf 0 0.67
xrg3 vbrf g3 0 rppd w=0.5u l=38u
xm3 vdd g3 0 0 sg13_lv_nmos w=72u l=0.13u ng=36 rfmode=1
xwg3 g3 0 cparasitic c=30f

.option method=gear reltol=1e-4
.control
set sqrnoise

* Read M1's bias against 40 times the replica
op
let m1_ma = 1e3 * @n.xlna.xm1.nsg13_lv_nmos[ids]
let m1_ratio = @n.xlna.xm1.nsg13_lv_nmos[ids] / (40 * @n.xlna.xmbias.nsg13_lv_nmos[ids])
if m1_ma > 0
  echo "m1_id_ma = $&m1_ma"
  echo "m1_bias_ratio = $&m1_ratio"
else
  echo "lna_noise: no M1 current"
end

* Sweep the band for the worst reflection and read the gain at mid band
ac lin 85 2.4e9 2.4835e9
let zin = 50 * v(pad) / (v(src) - v(pad))
let gamma = db((zin - 50) / (zin + 50))
let gain = db(v(g3) / 0.5)
let s11_worst = vecmax(gamma)
echo "s11_db = $&s11_worst"
meas ac lna_gain_db find gain at=2.44e9

* Clear the save list, which would also cut the per-device noise out of the plot
delete all
noise v(g3) vsrc lin 1 2.44e9 2.44e9 1
setplot noise1

* Group the device totals
let source = onoise_rsrc
let pad = onoise_d.xpad.xdvdd.diodevdd_2kv + onoise_d.xpad.xdvdd.dsub_2kv
let pad = pad + onoise_d.xpad.xdvss.diodevss_2kv + onoise_d.xpad.xdvss.dsub_2kv
let lna = onoise_n.xlna.xm1.nsg13_lv_nmos + onoise_n.xlna.xm2.nsg13_lv_nmos
let lna = lna + onoise_r.xlna.xlg.rcoil + onoise_r.xlna.xls.rcoil + onoise_r.xlna.xcblock.r1
let lna = lna + onoise_r.xlna.xld.rcoil + onoise_n.xlna.xrd.nr1 + onoise_r.xlna.xctune.r1
let lna = lna + onoise_n.xlna.xmbcas.nsg13_lv_nmos + onoise_n.xlna.xmbias.nsg13_lv_nmos
let lna = lna + onoise_n.xlna.xrcas.nr1 + onoise_n.xlna.xrrep.nr1 + onoise_n.xlna.xrbias.nr1
let lna = lna + onoise_r.xlna.xcbias.r1 + onoise_r.xlna.xccas.r1
let load = onoise_n.xm3.nsg13_lv_nmos + onoise_n.xrg3.nr1 + onoise_r.xcrf.r1

* Print only when the groups add up to the whole output noise, so no device is left out
let closure = -1
let closure = (source + pad + lna + load) / onoise_spectrum
if abs(closure - 1) < 0.02
  let lna_added = lna / source
  let pad_added = pad / source
  let factor = onoise_spectrum / source
  echo "lna_nf_added = $&lna_added"
  echo "pad_nf_added = $&pad_added"
  echo "noise_factor = $&factor"
else
  echo "lna_noise: device totals do not add up to the output noise"
end
.endc
.end
