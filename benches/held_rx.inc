* Receiver for the held-phase testbenches

.include $ROOT/circuits/indfold.spice
.param flo=2.42e9 tlo={1/flo} tedge=50p

* supply
vdd vdd 0 {vdd}

* LO through 50 ohm, 40 ps 10-90 % edges, Q lags I by a quarter period
vlip lip 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlin lin 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlqp lqp 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlqn lqn 0 pulse({vdd} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlip lip loip 50
rlin lin loin 50
rlqp lqp loqp 50
rlqn lqn loqn 50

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
