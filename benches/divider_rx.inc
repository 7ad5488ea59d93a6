* The LO divider testbenches' circuit: the receiver as the divider's load, needs the parameter f2

* supplies, the divider's through its own meter
vdd vdd 0 {vdd}
vdiv vdd vdddiv 0

.include $ROOT/benches/lo2_sources.inc

* RF source, 50 ohm at 0 V DC, no tone
vrf rfs 0 dc 0
rsrc rfs rfin 50

* receiver and its IF loads
xdut rfin lo2p lo2n ifip ifin ifqp ifqn vdd vdd vdddiv 0 indfold_rx_core
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p

* Start both latches off balance
* The operating point leaves both latches exactly balanced, which the clock alone never breaks in
* a simulation. Noise does it on silicon.
.ic v(xdut.xdiv.mp)={vdd} v(xdut.xdiv.mn)={vdd-0.5} v(xdut.xdiv.sp)={vdd} v(xdut.xdiv.sn)={vdd-0.5}
