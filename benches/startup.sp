indfold bias and IF level loop start-up, whole receiver with the LO pins at 0

.include $ROOT/circuits/indfold.spice

* Run 1, supply ramp over 5 us
vramp vdda 0 pwl(0 0 5u {vdd})
xa rfa loa loa loa loa ifipa ifina ifqpa ifqna vdda 0 indfold
rrfa rfa 0 50
rloa loa 0 25
cipa ifipa 0 2p
cina ifina 0 2p
cqpa ifqpa 0 2p
cqna ifqna 0 2p

* Run 2, steady supply and a dead core
* The initial operating point holds the core gate lines at zero current, without uic, so every
* capacitor starts charged to the steady supply and no supply edge can start the core.
vsteady vddb 0 {vdd}
xb rfb lob lob lob lob ifipb ifinb ifqpb ifqnb vddb 0 indfold
rrfb rfb 0 50
rlob lob 0 25
cipb ifipb 0 2p
cinb ifinb 0 2p
cqpb ifqpb 0 2p
cqnb ifqnb 0 2p
.ic v(xb.xrx.vpg)={vdd} v(xb.xrx.xbias.vng)=0

* Wanted state for the expected operating point
.nodeset v(xb.xrx.vpg)={vdd-0.5} v(xb.xrx.xbias.vng)=0.21

.control
* Typical core current from the tt run, 10.00 uA
let ityp = 10.00e-6

* Expected operating point
op
let exp_ifcm = (v(xb.xrx.iflip) + v(xb.xrx.iflin) + v(xb.xrx.iflqp) + v(xb.xrx.iflqn))/4
let exp_vbsw = v(xb.vbsw)
let exp_vbrf = v(xb.xrx.vbrf)
let exp_ilna = @n.xb.xrx.xlna.xmbias.nsg13_lv_nmos[ids]
echo "startup_expected_if_v = $&exp_ifcm"
echo "startup_expected_vbsw_v = $&exp_vbsw"
set exp_ifcm = $&exp_ifcm
set exp_vbsw = $&exp_vbsw
set exp_vbrf = $&exp_vbrf
set exp_ilna = $&exp_ilna

* Both runs in one transient
save @n.xa.xrx.xbias.xmn1.nsg13_lv_nmos[ids] @n.xa.xrx.xbias.xmsu.nsg13_lv_nmos[ids] v(xa.xrx.iflip) v(xa.xrx.iflin) v(xa.xrx.iflqp) v(xa.xrx.iflqn) @n.xa.xrx.xlna.xmbias.nsg13_lv_nmos[ids] v(xa.vbsw) v(xa.xrx.vbrf)
save @n.xb.xrx.xbias.xmn1.nsg13_lv_nmos[ids] @n.xb.xrx.xbias.xmsu.nsg13_lv_nmos[ids] v(xb.xrx.iflip) v(xb.xrx.iflin) v(xb.xrx.iflqp) v(xb.xrx.iflqn) @n.xb.xrx.xlna.xmbias.nsg13_lv_nmos[ids] v(xb.vbsw) v(xb.xrx.vbrf)
tran 5n 20u

let exp_ifcm = $exp_ifcm
let exp_vbsw = $exp_vbsw
let exp_vbrf = $exp_vbrf
let exp_ilna = $exp_ilna
let corea = @n.xa.xrx.xbias.xmn1.nsg13_lv_nmos[ids]
let sua = @n.xa.xrx.xbias.xmsu.nsg13_lv_nmos[ids]
let ifa = (v(xa.xrx.iflip) + v(xa.xrx.iflin) + v(xa.xrx.iflqp) + v(xa.xrx.iflqn))/4
let lnaa = @n.xa.xrx.xlna.xmbias.nsg13_lv_nmos[ids]
let coreb = @n.xb.xrx.xbias.xmn1.nsg13_lv_nmos[ids]
let sub = @n.xb.xrx.xbias.xmsu.nsg13_lv_nmos[ids]
let ifb = (v(xb.xrx.iflip) + v(xb.xrx.iflin) + v(xb.xrx.iflqp) + v(xb.xrx.iflqn))/4
let lnab = @n.xb.xrx.xlna.xmbias.nsg13_lv_nmos[ids]

* Settled values over the last 5 us
let seta = -1
let maxa = -1
let mina = -1
let setb = -1
let if_a = -1
let if_b = -1
let lna_a = -1
let lna_b = -1
let sw_a = -1
let sw_b = -1
let rf_a = -1
let rf_b = -1
meas tran seta avg corea from=15u to=20u
meas tran maxa max corea from=15u to=20u
meas tran mina min corea from=15u to=20u
meas tran setb avg coreb from=15u to=20u
meas tran if_a avg ifa from=15u to=20u
meas tran if_b avg ifb from=15u to=20u
meas tran lna_a avg lnaa from=15u to=20u
meas tran lna_b avg lnab from=15u to=20u
meas tran sw_a avg v(xa.vbsw) from=15u to=20u
meas tran sw_b avg v(xb.vbsw) from=15u to=20u
meas tran rf_a avg v(xa.xrx.vbrf) from=15u to=20u
meas tran rf_b avg v(xb.xrx.vbrf) from=15u to=20u
let n = length(time)
let su_end = abs(sua[n-1])
if abs(sub[n-1]) > su_end
  let su_end = abs(sub[n-1])
end

* Last time outside 2 % or with the start-up branch on
let outside = (abs(corea/seta - 1) gt 0.02) + (abs(sua)/seta gt 0.01)
let tlast = vecmax((outside gt 0)*time)
let outside_b = (abs(coreb/setb - 1) gt 0.02) + (abs(sub)/setb gt 0.01)
let tlast_b = 1e6*vecmax((outside_b gt 0)*time)

* Guards
let ok = 1
if seta <= 0
  let ok = 0
  echo "startup: no settled reference"
end
let var_pct = 100*(maxa - mina)/seta
let su_pct = 100*su_end/seta
let ratio = seta/ityp
let static_ratio = setb/seta
let if_err = 1e3*abs(if_a - exp_ifcm)
if 1e3*abs(if_b - exp_ifcm) > if_err
  let if_err = 1e3*abs(if_b - exp_ifcm)
end
let lna_err = 100*abs(lna_a/exp_ilna - 1)
if 100*abs(lna_b/exp_ilna - 1) > lna_err
  let lna_err = 100*abs(lna_b/exp_ilna - 1)
end
let sw_err = 1e3*abs(sw_a - exp_vbsw)
if 1e3*abs(sw_b - exp_vbsw) > sw_err
  let sw_err = 1e3*abs(sw_b - exp_vbsw)
end
let rf_err = 1e3*abs(rf_a - exp_vbrf)
if 1e3*abs(rf_b - exp_vbrf) > rf_err
  let rf_err = 1e3*abs(rf_b - exp_vbrf)
end
let seta_ua = 1e6*seta
let lna_ua = 1e6*lna_a
echo "startup_core_ua = $&seta_ua"
echo "startup_if_v = $&if_a"
echo "startup_ilna_ua = $&lna_ua"
echo "startup_vbsw_v = $&sw_a"
echo "startup_vbrf_v = $&rf_a"
echo "startup_variation_pct = $&var_pct"
echo "startup_branch_pct = $&su_pct"
echo "startup_ratio = $&ratio"
echo "startup_static_ratio = $&static_ratio"
echo "startup_if_err_mv = $&if_err"
echo "startup_ilna_err_pct = $&lna_err"
echo "startup_vbsw_err_mv = $&sw_err"
echo "startup_vbrf_err_mv = $&rf_err"
if var_pct >= 1
  let ok = 0
end
if su_pct >= 1
  let ok = 0
end
if ratio < 0.3
  let ok = 0
end
if if_err >= 2
  let ok = 0
end
if lna_err >= 2
  let ok = 0
end
if sw_err >= 10
  let ok = 0
end
if rf_err >= 10
  let ok = 0
end
let static_ok = 1
if abs(static_ratio - 1) >= 0.02
  let static_ok = 0
  let ok = 0
end
echo "static_start_ok = $&static_ok"
echo "startup_static_t_us = $&tlast_b"

* Figure
let tstart = 1e6*(tlast - 5e-6)
if tstart < 0
  let tstart = 0
end
if ok > 0.5
  echo "t_start_us = $&tstart"
else
  echo "startup: a guard failed, no figure"
end
.endc

.end
