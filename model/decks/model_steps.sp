indfold model compression, RF level in steps with the gain testbench's LO

.include $ROOT/benches/gain_sources.inc
.include model_card.spice

* RF source, 50 ohm at 0 V DC, its EMF in steps
.include model_steps_source.spice
remf emf 0 1meg
brf rfs 0 v = v(emf) * sin(2 * pi * frf * time)
rsrc rfs rfin 50

* receiver model
nrx rfin loip loin loqp loqn ifip ifin ifqp ifqn vdd 0 indfold_model

.option method=trap reltol=1e-4
.control
pre_osdi $ROOT/build/model/indfold.osdi
tran 2p $&tstop 0 10p
set numdgt=15
wrdata model_steps.txt v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
