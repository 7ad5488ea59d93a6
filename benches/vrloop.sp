* V/R loop stability

* Bias cell and its LNA replica load
vsup vdd 0 {vdd}
xdut vdd 0 ilna vbrf vpbuf vbsw bias
xlna ilna ilna 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* Loop-gain probe
* The AC current enters the amplifier input nfb and leaves through xrfb into nref, because the
* gate draws none. The drop across xrfb is a series voltage injection, so T = -v(nref)/v(nfb).
iinj 0 xdut.nfb dc 0 ac 1

* Load step on the loop output, about 4 % of Iref
istep xdut.nref 0 dc 0 pulse(0 2u 1u 10n 10n 10u 20u)

.control
* Cell supply current without the LNA branch
op
let cell_ua = 1e6*(-i(vsup) - @n.xlna.nsg13_lv_nmos[ids])
echo "vrloop_cell_current_ua = $&cell_ua"

save xdut.nref xdut.nfb xdut.ng
ac dec 40 1k 10g
let tloop = -v(xdut.nref)/v(xdut.nfb)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let dc_gain_db = tdb[0]
echo "vrloop_dc_gain_db = $&dc_gain_db"
let fc = -1
let phc = 0
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180 + phc
let fc_mhz = fc/1e6
echo "vrloop_fc_mhz = $&fc_mhz"
if fc > 0
  if dc_gain_db > 20
    echo "pm_deg = $&pm"
  end
end

tran 1n 3u
let vg = v(xdut.ng)
let before = 0
let after = 0
let low = 0
let high = 0
meas tran before avg vg from=0.8u to=1u
meas tran after avg vg from=2.5u to=3u
meas tran low min vg from=1u to=3u
meas tran high max vg from=1u to=3u
let step = after - before
let over = 0
if step < 0
  let over = 100*(after - low)/(before - after)
else
  let over = 100*(high - after)/(after - before)
end
if over < 0
  let over = 0
end
let step_mv = 1e3*step
echo "vrloop_step_mv = $&step_mv"
if abs(step) > 1e-4
  echo "overshoot_pct = $&over"
end
.endc

.end
