* Receiver for the held-phase testbenches

.include $ROOT/circuits/indfold.spice
.param flo=2.42e9 tlo={1/flo} tedge=50p

* supply
vdd vdd 0 {vdd}

.include $ROOT/benches/lo_sources.inc

* receiver with its gate-bias pins brought out
xdut rfin loip loin loqp loqn ifip ifin ifqp ifqn vbip vbin vbqp vbqn vbsw vsense vsense vdd vdd vdd 0 indfold_core

* gate-bias pins
* While the LO runs, the r*tie resistors join every pin to the loop's output. The held analyses
* switch to the r*hold resistors, which drive each pin from its own source at the level read from
* the transient, so that the loop is open there (held.ctl).
rtieip vbip vbsw 1m
rtiein vbin vbsw 1m
rtieqp vbqp vbsw 1m
rtieqn vbqn vbsw 1m
vhip nhip 0 dc 0
vhin nhin 0 dc 0
vhqp nhqp 0 dc 0
vhqn nhqn 0 dc 0
rholdip nhip vbip 1e12
rholdin nhin vbin 1e12
rholdqp nhqp vbqp 1e12
rholdqn nhqn vbqn 1e12

* test currents into the IF nodes for the held guard, idle outside it
iprobeip 0 xdut.iflip dc 0 ac 0
iprobein 0 xdut.iflin dc 0 ac 0
iprobeqp 0 xdut.iflqp dc 0 ac 0
iprobeqn 0 xdut.iflqn dc 0 ac 0

* follower loads
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p
