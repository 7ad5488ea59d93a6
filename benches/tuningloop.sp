indfold channel filter tuning loop, loop gain with the reference branch averaged

.include $ROOT/circuits/channel_filter.spice
.include $ROOT/circuits/filter_tuning.spice

* supply and filter bias
vdd vdd 0 {vdd}
ibias vdd ifilt dc 10u
xbias ifilt vbp vcm vcas vdd 0 filter_bias

* The loop has no operating point while the clock runs. Its own cells are composed here with
* the reference branch as its average over a cycle: a current f C vref from outp to outn and a
* resistor of 1/(f C) across the node. Control sets both from the capacitor at this corner.
* The holds at the amplifier's inputs are delays of half a clock period, the mean lag of a sample
* held for one period.
xref r2p r1p r1n r2n s2p s2n vm vdd 0 filter_tuning_ref
xmaster r1p r1n r2p r2n outp outn vtm ifilt vm vcas vdd 0 filter_tuning_master
gsc outp outn s2p s2n 12.5u
rsc outp outn 80k

* half-period delay of each sampled node, through matched lines
ebp bp 0 outp 0 2
rbp bp bps 1k
tbp bps 0 bpe 0 z0=1k td=31.25n
rbpe bpe 0 1k
ebn bn 0 outn 0 2
rbn bn bns 1k
tbn bns 0 bne 0 z0=1k td=31.25n
rbne bne 0 1k

xamp bpe bne vtune ifilt vdd 0 filter_tuning_amp
xchold vtune 0 cap_cmim w=36.5u l=36.5u
cgates vtune 0 3p

* series injection between the amplifier's output and the master's tuning gate
* The gate draws no current, so the loop gain is T = -v(vtune)/v(vtm).
vinj vtm vtune dc 0 ac 1

* copy of the reference branch's capacitor
vcap cap 0 dc 0
xcap cap 0 cap_cmim w=22.8u l=22.8u

.control
* Read the capacitor at this corner and set the averaged branch from it
alter @vcap[acmag] = 1
alter @vinj[acmag] = 0
ac lin 1 10k 10k
let cref = abs(imag(i(vcap)))/(2*pi*10e3)
let gref = 16e6*cref
let rref = 1/gref
set gsc_value = "$&gref"
set rsc_value = "$&rref"
alter @gsc[gain] = $gsc_value
alter rsc = $rsc_value
alter @vcap[acmag] = 0
alter @vinj[acmag] = 1

* Loop gain at the averaged operating point
op
let vtune_avg = v(vtune)
echo "tuning: averaged branch 1/(f C) = $rsc_value ohm, vtune $&vtune_avg V"
ac dec 40 100 100meg
let tloop = -v(vtune)/v(vtm)
.endc
.include $ROOT/benches/loopgain.ctl
