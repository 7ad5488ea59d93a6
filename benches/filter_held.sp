indfold channel filter with its tuning held: complex response, common-mode loops, noise and blocking

.include $ROOT/circuits/indfold.spice
.include $ROOT/circuits/channel_filter.spice
.include $ROOT/benches/filter_sources.inc

* IF stimulus at the four IF nodes
* AC: the wanted complex input, IFQ leading IFI by 90 degrees. Transient: a wanted tone at +2 MHz,
* 10 mV differential peak, and a blocker at the front end's IF amplitude at its own P1dB, 0.36 V
* differential peak, that the blocking runs switch on. A SIN source ignores its DC value in a
* transient, so the IF level is its offset.
.param fw=2e6 aw=5m
vsip sip bip dc {vif} ac 0.5 0 sin({vif} {aw} {fw} 0 0 0)
vsin sin bin dc {vif} ac 0.5 180 sin({vif} {aw} {fw} 0 0 180)
vsqp sqp bqp dc {vif} ac 0.5 90 sin({vif} {aw} {fw} 0 0 90)
vsqn sqn bqn dc {vif} ac 0.5 270 sin({vif} {aw} {fw} 0 0 270)
vbip bip 0 dc 0 sin(0 0 5e6 0 0 0)
vbin bin 0 dc 0 sin(0 0 5e6 0 0 180)
vbqp bqp 0 dc 0 sin(0 0 5e6 0 0 90)
vbqn bqn 0 dc 0 sin(0 0 5e6 0 0 270)

.option method=trap reltol=1e-3
.control
* filter core's supply power at the held operating point
op
let core_power_mw = 1e3*i(vfilt)*v(vdd)
echo "core_power_mw = $&core_power_mw"

* Complex response, the wanted run and then the image run with IFQ lagging
save v(oip) v(oin) v(oqp) v(oqn) v(ifip) v(ifin)
ac lin 801 1e3 8e6
wrdata filter_wanted.txt v(oip)-v(oin) v(oqp)-v(oqn)
let gain_wanted = mag((v(oip)-v(oin))/(v(ifip)-v(ifin)))
meas ac gain_2m find gain_wanted at=2e6
set gain_wanted = "$&gain_2m"
alter @vsqp[acphase] = -90
alter @vsqn[acphase] = 90
ac lin 801 1e3 8e6
wrdata filter_image.txt v(oip)-v(oin) v(oqp)-v(oqn)
let gain_image = mag((v(oip)-v(oin))/(v(ifip)-v(ifin)))
meas ac image_2m find gain_image at=2e6
echo "gains $gain_wanted $&image_2m" > filter_gains.txt
alter @vsqp[acphase] = 90
alter @vsqn[acphase] = 270

* Output noise at OI at 2 MHz, every device's share
delete all
set sqrnoise
noise v(oip,oin) vsip lin 1 2e6 2e6 1
print all > filter_noise.txt
unset sqrnoise

* Common-mode loops of path I, saving only the sense gates
* Path Q is the same netlist at the same operating point, so its loops read the same margins.
save v(xf.xi.xl1.gp) v(xf.xi.xl1.gn) v(xf.xi.xl2.gp) v(xf.xi.xl2.gn) v(xf.xi.xl3.gp) v(xf.xi.xl3.gn)
save v(xf.xi.xl4.gp) v(xf.xi.xl4.gn) v(xf.xi.xl5.gp) v(xf.xi.xl5.gn)
* Inject at each node's sense gates in turn. The sources lift each output 1 V over its gate.
* node 1 of path I
alter @v.xf.xi.xl1.vinjp[acmag] = 1
alter @v.xf.xi.xl1.vinjn[acmag] = 1
ac dec 10 1e5 1e8
let tloop = -(v(xf.xi.xl1.gp) + v(xf.xi.xl1.gn) + 2)/(v(xf.xi.xl1.gp) + v(xf.xi.xl1.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_i1 = $&pm"
alter @v.xf.xi.xl1.vinjp[acmag] = 0
alter @v.xf.xi.xl1.vinjn[acmag] = 0

* node 2 of path I
alter @v.xf.xi.xl2.vinjp[acmag] = 1
alter @v.xf.xi.xl2.vinjn[acmag] = 1
ac dec 10 1e5 1e8
let tloop = -(v(xf.xi.xl2.gp) + v(xf.xi.xl2.gn) + 2)/(v(xf.xi.xl2.gp) + v(xf.xi.xl2.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_i2 = $&pm"
alter @v.xf.xi.xl2.vinjp[acmag] = 0
alter @v.xf.xi.xl2.vinjn[acmag] = 0

* node 3 of path I
alter @v.xf.xi.xl3.vinjp[acmag] = 1
alter @v.xf.xi.xl3.vinjn[acmag] = 1
ac dec 10 1e5 1e8
let tloop = -(v(xf.xi.xl3.gp) + v(xf.xi.xl3.gn) + 2)/(v(xf.xi.xl3.gp) + v(xf.xi.xl3.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_i3 = $&pm"
alter @v.xf.xi.xl3.vinjp[acmag] = 0
alter @v.xf.xi.xl3.vinjn[acmag] = 0

* node 4 of path I
alter @v.xf.xi.xl4.vinjp[acmag] = 1
alter @v.xf.xi.xl4.vinjn[acmag] = 1
ac dec 10 1e5 1e8
let tloop = -(v(xf.xi.xl4.gp) + v(xf.xi.xl4.gn) + 2)/(v(xf.xi.xl4.gp) + v(xf.xi.xl4.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_i4 = $&pm"
alter @v.xf.xi.xl4.vinjp[acmag] = 0
alter @v.xf.xi.xl4.vinjn[acmag] = 0

* node 5 of path I
alter @v.xf.xi.xl5.vinjp[acmag] = 1
alter @v.xf.xi.xl5.vinjn[acmag] = 1
ac dec 10 1e5 1e8
let tloop = -(v(xf.xi.xl5.gp) + v(xf.xi.xl5.gn) + 2)/(v(xf.xi.xl5.gp) + v(xf.xi.xl5.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_i5 = $&pm"
alter @v.xf.xi.xl5.vinjp[acmag] = 0
alter @v.xf.xi.xl5.vinjn[acmag] = 0


* Blocking: the wanted tone alone, then with the blocker at +5 MHz and at -1 MHz
save v(oip) v(oin) v(oqp) v(oqn)
set numdgt=15
echo "tstop 5e-6" > blocking_stop.txt

tran 5n 5u 0 10n
wrdata blocking_ref.txt v(oip) v(oin) v(oqp) v(oqn)

* Blocker at +5 MHz
alter @vbip[sin] = [ 0 0.18 5e6 0 0 0 ]
alter @vbin[sin] = [ 0 0.18 5e6 0 0 180 ]
alter @vbqp[sin] = [ 0 0.18 5e6 0 0 90 ]
alter @vbqn[sin] = [ 0 0.18 5e6 0 0 270 ]
tran 5n 5u 0 10n
wrdata blocking_hi.txt v(oip) v(oin) v(oqp) v(oqn)

* Blocker at -1 MHz, IFQ lagging
alter @vbip[sin] = [ 0 0.18 1e6 0 0 0 ]
alter @vbin[sin] = [ 0 0.18 1e6 0 0 180 ]
alter @vbqp[sin] = [ 0 0.18 1e6 0 0 -90 ]
alter @vbqn[sin] = [ 0 0.18 1e6 0 0 90 ]
tran 5n 5u 0 10n
wrdata blocking_lo.txt v(oip) v(oin) v(oqp) v(oqn)
.endc
.end
