indfold model characterisation, core gain from the RF pair's gate at two levels, 40 MHz IF

.include $ROOT/benches/core_sources.inc
.param frf=2.44e9

* RF source, 50 ohm into the coupling MIM
* The EMF steps from emf_small to emf_large at 90 ns, once the IF level loop has settled; each level
* is fitted over its last IF period.
vemf emf 0 pwl(0 {emf_small} 90n {emf_small} 91n {emf_large})
remf emf 0 1meg
brf rfs 0 v = v(emf) * sin(2 * pi * frf * time)
rsrc rfs rfin 50

* step control as in the core testbench
.option method=trap reltol=1e-4 trtol=20
.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xcore.g3) i(vdd)
tran 2p 121n 64n 10p
echo "tstop 121e-9" > core_steps_stop.txt
meas tran core_idd avg i(vdd) from=65n to=90n
echo "idd $&core_idd" > core_dc.txt
set numdgt=15
wrdata core_steps.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(xcore.g3)
.endc
.end
