indfold LO divider into the receiver's LO pins

.include $ROOT/circuits/indfold.spice
.include $ROOT/circuits/indfold_rx.spice

.param f2=4.8815e9 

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

.option method=trap reltol=1e-3
* A 5 ps step limit read the edges within 0.3 ps and the phase error within 0.002 degrees of a 2 ps
* limit, in 40 % less time.
.control
save v(lo2p) v(lo2n) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) i(vdiv) v(vdd)
tran 1p 14n 0 5p
echo "tstop 14e-9" > divider_stop.txt

* divider power over the last 4 ns
meas tran m_idiv avg i(vdiv) from=10n to=14n
meas tran m_vdd avg v(vdd) from=10n to=14n
let m_power = m_idiv*m_vdd*1e3
echo "power_mw $&m_power" > divider_dc.txt
echo "vdd $&m_vdd" >> divider_dc.txt

set numdgt=15
wrdata divider_lo.txt v(lo2p) v(lo2n) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.endc
.end
