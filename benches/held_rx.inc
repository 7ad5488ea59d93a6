* Receiver for the held-phase testbenches

.include $ROOT/circuits/indfold.spice
.param flo=2.42e9 tlo={1/flo} tedge=50p

* supply
vdd vdd 0 {vdd}

.include $ROOT/benches/lo_sources.inc

* receiver, each gate-bias pin offset from the bias cell's output by its held level
xdut rfin loip loin loqp loqn ifip ifin ifqp ifqn vbip vbin vbqp vbqn vbsw vdd 0 indfold_core
vhip vbip vbsw dc 0
vhin vbin vbsw dc 0
vhqp vbqp vbsw dc 0
vhqn vbqn vbsw dc 0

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
