indfold channel filter, complex response with the tuning held

.include $ROOT/circuits/indfold.spice
.include $ROOT/circuits/channel_filter.spice
.include $ROOT/benches/filter_sources.inc

* IF stimulus, the wanted complex input (IFQ leading IFI by 90 degrees)
vsip sip 0 dc {vif} ac 0.5 0
vsin sin 0 dc {vif} ac 0.5 180
vsqp sqp 0 dc {vif} ac 0.5 90
vsqn sqn 0 dc {vif} ac 0.5 270

.control
* filter core's supply power at the held operating point
op
let core_power_mw = 1e3*i(vfilt)*v(vdd)
echo "core_power_mw = $&core_power_mw"

* Wanted run, then the image run with IFQ lagging
save v(oip) v(oin) v(oqp) v(oqn)
ac lin 801 1e3 8e6
wrdata filter_wanted.txt v(oip)-v(oin) v(oqp)-v(oqn)
alter @vsqp[acphase] = -90
alter @vsqn[acphase] = 90
ac lin 801 1e3 8e6
wrdata filter_image.txt v(oip)-v(oin) v(oqp)-v(oqn)
.endc
.end
