indfold channel filter tuning loop, settling from power-up and the tuned gm

.include $ROOT/circuits/channel_filter.spice

* supply and filter bias
vdd vdd 0 {vdd}
ibias vdd ifilt dc 10u
xbias ifilt vbp vcm vcas vdd 0 filter_bias

* wiring of the bias line, which also keeps the ideal source from stalling the time step
cline ifilt 0 2p

* reference clock, 16 MHz
vclk refclk 0 pulse(0 {vdd} 1u 1n 1n 30.25n 62.5n)

* tuning loop on its own supply, ramped from zero over 1 us while the bias lines are up
vramp ramp 0 dc 1 pwl(0 0 1u 1)
bloop vddramp 0 v=v(vdd)*v(ramp)
vloop vddramp vddloop dc 0
xtune refclk vtune ifilt vcm vcas vddloop 0 filter_tuning

* tuning gates of the filter, about 250 devices
cgates vtune 0 3p

* static copy of a two-unit cell at the held vtune, its inputs at the centre of the master's string
esref sref 0 vdd 0 0.5589
* Its node is shorted by vprobe, so that the probe carries the cell's output current while the
* node's own loop keeps the common mode at vcm.
vhold vtunes 0 dc 0.75
vinp sp sref dc 0 ac 0.5
vinn sn sref dc 0 ac 0.5 180
xstatic sp sn op on vtunes ifilt vcas 0 filter_gm k=2
xstaticnode op on vcm ifilt vdd 0 filter_cmfb k=2 kc=1
vprobe op on dc 0

* copy of the reference branch's capacitor, to read its value at this corner
vcap cap 0 dc 0 ac 1
xcap cap 0 cap_cmim w=22.8u l=22.8u


.control
* Run from the loop's power-up until the slowest corner has settled
save v(vtune) v(vdd) i(vloop) v(xtune.xamp.x) v(xtune.outp) v(xtune.outn)
tran 1n 16u 0 5n

* Take the final level and the supply current over the last 20 clock cycles
let vfinal = -1
let iloop = 0
let vsupply = 0
let ripple = -1
meas tran vfinal avg v(vtune) from=14.75u to=16u
meas tran iloop avg i(vloop) from=14.75u to=16u
meas tran ripple pp v(vtune) from=14.75u to=16u
meas tran vsupply avg v(vdd) from=14.75u to=16u
let xfinal = -1
let nodefinal = -1
meas tran xfinal avg v(xtune.xamp.x) from=14.75u to=16u
meas tran nodefinal avg v(xtune.outp) from=14.75u to=16u
echo "tuning: amplifier's inner node $&xfinal V, master node $&nodefinal V"

* Settling time, the last instant 1 mV or more away from the final level
let error = abs(v(vtune) - vfinal)
let late = (error ge 1e-3) * time
let settle = vecmax(late)
let settle_us = 1e6*settle
let ripple_mv = 1e3*ripple
let power_mw = 1e3*iloop*vsupply
let headroom = vsupply - vfinal
echo "tuning: final vtune $&vfinal V, last 1 mV excursion at $&settle_us us"
set vtune_final = "$&vfinal"

* Print the settled figures only when the loop settled with time to spare
if vfinal > 0
  if settle < 13u
    echo "settle_us = $&settle_us"
    echo "vtune_v = $&vfinal"
    echo "vtune_headroom_v = $&headroom"
    echo "vtune_ripple_mv = $&ripple_mv"
    echo "power_mw = $&power_mw"
  end
end

* Small-signal gm of the static copy at the settled vtune, against k f_ref C_ref at 10 kHz
if settle < 13u
  alter vhold dc = $vtune_final
  alter vclk dc = 0
  save i(vprobe) i(vcap)
  ac lin 1 10k 10k
  let gm = real(i(vprobe))
  let cref = 2*abs(imag(i(vcap)))/(2*pi*10e3)
  let target = 2*16e6*cref
  let gm_error_pct = 100*(gm/target - 1)
  let gm_unit_us = 1e6*gm/2
  let cref_pf = 1e12*cref
  echo "tuning: unit gm $&gm_unit_us uS, C_ref $&cref_pf pF"
  if gm > 0
    if cref > 0
      echo "gm_error_pct = $&gm_error_pct"
    end
  end
end
.endc
