indfold channel filter, compression of a wanted tone by a blocker at the front end's P1dB level

.include $ROOT/circuits/indfold.spice
.include $ROOT/circuits/channel_filter.spice
.include $ROOT/benches/filter_sources.inc

* Wanted tone at +2 MHz, 10 mV differential peak, IFQ leading IFI
* Blocker 0.36 V differential peak, the front end's IF amplitude at its own P1dB, set per run. A SIN
* source ignores its DC value in a transient, so the IF level is its offset.
.param fw=2e6 aw=5m
vsip sip bip dc {vif} sin({vif} {aw} {fw} 0 0 0)
vsin sin bin dc {vif} sin({vif} {aw} {fw} 0 0 180)
vsqp sqp bqp dc {vif} sin({vif} {aw} {fw} 0 0 90)
vsqn sqn bqn dc {vif} sin({vif} {aw} {fw} 0 0 270)
vbip bip 0 dc 0 sin(0 0 5e6 0 0 0)
vbin bin 0 dc 0 sin(0 0 5e6 0 0 180)
vbqp bqp 0 dc 0 sin(0 0 5e6 0 0 90)
vbqn bqn 0 dc 0 sin(0 0 5e6 0 0 270)

.option method=trap reltol=1e-3
.control
save v(oip) v(oin) v(oqp) v(oqn)
set numdgt=15
echo "tstop 5e-6" > blocking_stop.txt

* Wanted tone alone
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
