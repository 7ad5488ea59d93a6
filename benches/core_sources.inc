* Mixer core with its tanks, followers and bias, LO at 2.40 GHz, for the core testbenches

.include $ROOT/circuits/coil.spice
.include $ROOT/circuits/fold_tanks.spice
.include $ROOT/circuits/if_buffer.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/if_loop.spice
.param flo=2.40e9 tlo={1/flo} tedge=50p

* supply
vdd vdd 0 {vdd}

.include $ROOT/benches/lo_sources.inc

* core with its tanks, followers, bias and IF level loop; the LNA's bias output is left open
xcore rfin a b t vbrf loip loin loqp loqn vbsw vbsw vbsw vbsw iflip iflin iflqp iflqn vdd 0 mixer_core
xtanks a b t vdd 0 fold_tanks
xbufip iflip ifip vpbuf vdd 0 if_buffer
xbufin iflin ifin vpbuf vdd 0 if_buffer
xbufqp iflqp ifqp vpbuf vdd 0 if_buffer
xbufqn iflqn ifqn vpbuf vdd 0 if_buffer
xbias vdd 0 ilna vbrf vbrf vpbuf vpg vdd vdd bias
xloop iflip iflin iflqp iflqn vsense vsense vbsw vpg vdd 0 if_loop
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p

