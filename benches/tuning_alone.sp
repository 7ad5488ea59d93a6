indfold channel filter, the tuning loop alone from near its level, for the held-tuning testbenches

.include $ROOT/circuits/indfold.spice
.include $ROOT/circuits/channel_filter.spice

* supply, bias cell and the filter's own bias lines
vdd vdd 0 {vdd}
xbias vdd 0 ilna vbrf vbrf vpbuf vpg vdd ifilt bias
xlnaload ilna ilna 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xfbias ifilt vbp vcm vcas vdd 0 filter_bias

* wiring of the bias line from the bias cell, which also keeps the time step from stalling there
cifilt ifilt 0 2p

.include $ROOT/benches/tuning_master.inc

.control
* Run the loop from near its level for the length that the testbench script sets, and keep the
* mean of the last 0.5 us
save v(vtuneloop) i(vtuning) v(vdd)
tran 1n @STOP@ 0 5n
let tuning_early = -1
let tuning_late = -1
let tuning_current = -1
meas tran tuning_early avg v(vtuneloop) from=@EARLY@ to=@LATE@
meas tran tuning_late avg v(vtuneloop) from=@LATE@ to=@STOP@
meas tran tuning_current avg i(vtuning) from=@LATE@ to=@STOP@
let tuning_drift_mv = 1e3*abs(tuning_late - tuning_early)
let tuning_power_mw = 1e3*tuning_current*v(vdd)[0]
echo "held $&tuning_late $&tuning_drift_mv" > tuning_held.txt
echo "power $&tuning_power_mw" > tuning_power.txt
.endc
.end
