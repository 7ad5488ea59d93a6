indfold receiver with its LO divider, conversion gain and image rejection, 20 MHz IF

.include $ROOT/circuits/indfold.spice
.include $ROOT/circuits/indfold_rx.spice

.param flo=2.42e9 frf=2.44e9 f2={2*flo}
.param prf_dbm=-40 emf={sqrt(8*50*1e-3*pow(10, prf_dbm/10))}

* supply
vdd vdd 0 {vdd}

.include $ROOT/benches/lo2_sources.inc

* RF source, 50 ohm at 0 V DC
vrf rfs 0 dc 0 sin(0 {emf} {frf})
rsrc rfs rfin 50

* receiver and its IF loads
xdut rfin lo2p lo2n ifip ifin ifqp ifqn vdd 0 indfold_rx_if
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p

* Start both latches off balance, as in divider.sp, and the LO pins from mid-supply
* The divider's operating point leaves its pins near the supply. Started from mid-supply, as
* gain.sp starts its LO, the quad gates' coupling capacitors hold their running mean, and the IF
* level settles as with the bench LO. From the divider's own operating point it takes about 30 ns
* longer.
.ic v(xdut.xrx.xdiv.mp)={vdd} v(xdut.xrx.xdiv.mn)={vdd-0.5} v(xdut.xrx.xdiv.sp)={vdd} v(xdut.xrx.xdiv.sn)={vdd-0.5}
.ic v(xdut.xrx.loip)={vdd/2} v(xdut.xrx.loin)={vdd/2} v(xdut.xrx.loqp)={vdd/2} v(xdut.xrx.loqn)={vdd/2}

* integration as in gain.sp
.option method=trap reltol=1e-3 trtol=20
.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(vdd) i(vdd)
save v(xdut.xrx.xfe.iflip) v(xdut.xrx.xfe.iflin) v(xdut.xrx.xfe.iflqp) v(xdut.xrx.xfe.iflqn)
tran 2p 165n 0 10p
echo "tstop 165e-9" > gain_stop.txt

* Settle for 115 ns, then read one IF period
* The IF level settles within 1 mV in 95 ns at ss_cold.

* supply power and the quad IF level over the IF period
meas tran m_idd avg i(vdd) from=115n to=165n
meas tran m_vdd avg v(vdd) from=115n to=165n
meas tran m_vif1 avg v(xdut.xrx.xfe.iflip) from=115n to=165n
meas tran m_vif2 avg v(xdut.xrx.xfe.iflin) from=115n to=165n
meas tran m_vif3 avg v(xdut.xrx.xfe.iflqp) from=115n to=165n
meas tran m_vif4 avg v(xdut.xrx.xfe.iflqn) from=115n to=165n
let m_power = -m_idd*m_vdd*1e3
echo "power_mw $&m_power" > rx_dc.txt
echo "vif $&m_vif1 $&m_vif2 $&m_vif3 $&m_vif4" >> rx_dc.txt

set numdgt=15
wrdata gain_if.txt v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
