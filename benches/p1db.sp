indfold input 1 dB compression, RF level in steps from -40 to -5 dBm

.include $ROOT/circuits/indfold.spice
.param flo=2.42e9 frf=2.44e9 tlo={1/flo} tedge=50p

* supply
vdd vdd 0 {vdd}

* RF source, 50 ohm at 0 V DC
* Available power -40, -25, -20, -15, -10 and -5 dBm (EMF peak = sqrt(8 x 50 ohm x P)) with
* 1 ns ramps. The step ends must match STEP_ENDS in p1db_post.py.
vemf emf 0 pwl(0 0.00632456 115n 0.00632456 116n 0.0355656 175n 0.0355656 176n 0.0632456 235n 0.0632456 236n 0.112468 295n 0.112468 296n 0.2 355n 0.2 356n 0.355656)
remf emf 0 1meg
brf rfs 0 v = v(emf) * sin(2 * pi * frf * time)
rsrc rfs rfin 50

.include $ROOT/benches/lo_sources.inc

* receiver and its IF loads
xdut rfin loip loin loqp loqn ifip ifin ifqp ifqn vdd 0 indfold
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p

* Trapezoidal integration at a 10 ps limit, which read the ss_hot point within 0.01 dB of gear at
* 5 ps
.option method=trap reltol=1e-4 trtol=20
.control
* Run the six steps, each fitted over its last IF period
save v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 2p 415n 0 10p
echo "tstop 415e-9" > p1db_stop.txt

* Write 15 digits, because two time steps can lie closer than the default digits resolve, which
* repeats a time and voids the fit (seen at tt, -40 C)
set numdgt=15
wrdata p1db_if.txt v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
