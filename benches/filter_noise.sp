indfold channel filter, its own output noise and complex gain at 2 MHz with the tuning held at the loop's level

.include $ROOT/circuits/indfold.spice
.include $ROOT/circuits/channel_filter.spice
.include $ROOT/benches/filter_sources.inc

* IF stimulus, the wanted complex input (IFQ leading IFI by 90 degrees)
vsip sip 0 dc {vif} ac 0.5 0
vsin sin 0 dc {vif} ac 0.5 180
vsqp sqp 0 dc {vif} ac 0.5 90
vsqn sqn 0 dc {vif} ac 0.5 270

.control
* Wanted and image gains from the filter's inputs to OI at 2 MHz
ac lin 1 2e6 2e6
let gain_wanted = mag((v(oip)-v(oin))/(v(ifip)-v(ifin)))
set gain_wanted = "$&gain_wanted"
alter @vsqp[acphase] = -90
alter @vsqn[acphase] = 90
ac lin 1 2e6 2e6
let gain_image = mag((v(oip)-v(oin))/(v(ifip)-v(ifin)))
echo "gains $gain_wanted $&gain_image" > filter_gains.txt

* Output noise at OI, every device's share
set sqrnoise
noise v(oip,oin) vsip lin 1 2e6 2e6 1
print all > filter_noise.txt
.endc
.end
