indfold model, one RF tone with the gain testbench's LO moved

.include $ROOT/benches/gain_sources.inc
.include model_card.spice
.include model_tone_source.spice

* RF source, 50 ohm at 0 V DC
vrf rfs 0 dc 0 sin(0 {emf} {frf})
rsrc rfs rfin 50

* receiver model
nrx rfin loip loin loqp loqn ifip ifin ifqp ifqn vdd 0 indfold_model

* Output on the tstep grid only, so a long run keeps a small record; reltol comes with the source
.option method=trap interp
.control
pre_osdi $ROOT/build/model/indfold.osdi
tran $&tstep $&tstop $&tstart 10p
set numdgt=15
wrdata model_tone.txt v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
