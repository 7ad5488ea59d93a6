indfold mixer core conversion gain from the RF pair's gate, 40 MHz IF

.include $ROOT/benches/core_sources.inc
.param frf=2.44e9 emf=20m

* RF source, 50 ohm into the coupling MIM
vrf rfs 0 dc 0 sin(0 {emf} {frf})
rsrc rfs rfin 50

* Trapezoidal integration at a 10 ps limit, as in gain.sp, keeps the 2.44 GHz tanks undamped
.option method=trap reltol=1e-4 trtol=20
.control
* Settle for 60 ns, which the IF level loop needs after the LO starts, then two IF periods
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xcore.g3)
tran 2p 110n 59n 10p
echo "tstop 110e-9" > core_stop.txt
* Write 15 digits, so two close time steps never print as one time
set numdgt=15
wrdata core_if.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(xcore.g3)
.endc
.end
