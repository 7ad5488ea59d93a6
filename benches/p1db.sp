indfold input 1 dB compression, RF level in steps from -45 to -5 dBm

.include $ROOT/circuits/indfold.spice
.param flo=2.42e9 frf=2.44e9 tlo={1/flo} tedge=50p

* supply
vdd vdd 0 {vdd}

* RF source, 50 ohm at 0 V DC, EMF stepped every 100 ns with 1 ns ramps
* (available power -45, -40, ... -5 dBm, EMF peak = sqrt(8 x 50 ohm x P))
vemf emf 0 pwl(0 0.00355656 100n 0.00355656 101n 0.00632456 200n 0.00632456 201n 0.0112468 300n 0.0112468 301n 0.02 400n 0.02 401n 0.0355656 500n 0.0355656 501n 0.0632456 600n 0.0632456 601n 0.112468 700n 0.112468 701n 0.2 800n 0.2 801n 0.355656)
remf emf 0 1meg
brf rfs 0 v = v(emf) * sin(2 * pi * frf * time)
rsrc rfs rfin 50

* LO through 50 ohm, 40 ps 10-90 % edges, Q lags I by a quarter period
vlip lip 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlin lin 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlqp lqp 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlqn lqn 0 pulse({vdd} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlip lip loip 50
rlin lin loin 50
rlqp lqp loqp 50
rlqn lqn loqn 50

* receiver and its IF loads
xdut rfin loip loin loqp loqn ifip ifin ifqp ifqn vdd 0 indfold
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p

.option method=gear reltol=1e-4
.control
* Run nine steps of 100 ns, each fitted over its last IF period
save v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 2p 900n 0 5p

* Write 15 digits, because two time steps can lie closer than the default digits resolve, which
* repeats a time and voids the fit (seen at tt, -40 C)
set numdgt=15
wrdata p1db_if.txt v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
