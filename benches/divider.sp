indfold LO divider into the receiver's LO pins

.include $ROOT/circuits/indfold.spice
.include $ROOT/circuits/indfold_rx.spice

.param f2=4.8815e9 

.include $ROOT/benches/divider_rx.inc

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
