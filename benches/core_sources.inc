* Mixer core with its tanks, followers and bias, LO at 2.40 GHz, for the core testbenches

.include $ROOT/circuits/coil.spice
.include $ROOT/circuits/fold_tanks.spice
.include $ROOT/circuits/if_buffer.spice
.include $ROOT/circuits/bias.spice
.param flo=2.40e9 tlo={1/flo} tedge=50p

* supply
vdd vdd 0 {vdd}

* LO through 50 ohm, 40 ps 10-90 % edges, Q lags I by a quarter period
vlip lip0 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlin lin0 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlqp lqp0 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlqn lqn0 0 pulse({vdd} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlip lip loip 50
rlin lin loin 50
rlqp lqp loqp 50
rlqn lqn loqn 50

* LO start from mid-supply, so the operating point charges every gate's coupling MIM to its mean
vsip lip lip0 pwl(0 {vdd/2} {tedge} 0)
vsin lin lin0 pwl(0 {-vdd/2} {tedge} 0)
vsqp lqp lqp0 pwl(0 {vdd/2} {tedge} 0)
vsqn lqn lqn0 pwl(0 {-vdd/2} {tedge} 0)

* core with its tanks, followers and bias; the LNA's bias output is left open
xcore rfin a b t vbrf loip loin loqp loqn vbsw vbsw vbsw vbsw iflip iflin iflqp iflqn vdd 0 mixer_core
xtanks a b t vdd 0 fold_tanks
xbufip iflip ifip vpbuf vdd 0 if_buffer
xbufin iflin ifin vpbuf vdd 0 if_buffer
xbufqp iflqp ifqp vpbuf vdd 0 if_buffer
xbufqn iflqn ifqn vpbuf vdd 0 if_buffer
xbias vdd 0 ilna vbrf vpbuf vbsw bias
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p

