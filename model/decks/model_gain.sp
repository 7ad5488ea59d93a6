indfold model with the gain testbench's stimulus

.include $ROOT/benches/gain_sources.inc
.include model_card.spice

* RF source, 50 ohm at 0 V DC
vrf rfs 0 dc 0 sin(0 {emf} {frf})
rsrc rfs rfin 50

* receiver model
nrx rfin loip loin loqp loqn ifip ifin ifqp ifqn vdd 0 indfold_model

.option method=trap reltol=1e-4
.control
pre_osdi $ROOT/build/model/indfold.osdi
tran 2p 125n 0 10p
echo "tstop 125e-9" > model_gain_stop.txt
set numdgt=15
wrdata model_if.txt v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
