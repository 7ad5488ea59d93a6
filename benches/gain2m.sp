indfold conversion gain at the product IF of 2 MHz

.include $ROOT/circuits/indfold.spice
.param flo=2.438e9 frf=2.44e9 tlo={1/flo} tedge=50p
.param prf_dbm=-40 emf={sqrt(8*50*1e-3*pow(10, prf_dbm/10))}

* supply
vdd vdd 0 {vdd}

* RF source, 50 ohm at 0 V DC
vrf rfs 0 dc 0 sin(0 {emf} {frf})
rsrc rfs rfin 50

* LO through 50 ohm, 40 ps 10-90 % edges, Q lags I by a quarter period
vlip lip0 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlin lin0 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlqp lqp0 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlqn lqn0 0 pulse({vdd} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlip lip loip 50
rlin lin loin 50
rlqp lqp loqp 50
rlqn lqn loqn 50

* LO start from mid-supply
* The operating point then charges each gate's coupling MIM to its running mean, so the I and Q
* gates need not settle from a quarter volt apart through their bias resistors.
vsip lip lip0 pwl(0 {vdd/2} {tedge} 0)
vsin lin lin0 pwl(0 {-vdd/2} {tedge} 0)
vsqp lqp lqp0 pwl(0 {vdd/2} {tedge} 0)
vsqn lqn lqn0 pwl(0 {-vdd/2} {tedge} 0)

* receiver and its IF loads
xdut rfin loip loin loqp loqn ifip ifin ifqp ifqn vdd 0 indfold
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p

* bias line hold, as in gain.sp
cvbswhold vbswhold 0 1n
svbswhold xdut.vbsw vbswhold release 0 hold
cvpbufhold vpbufhold 0 1n
svpbufhold xdut.xrx.vpbuf vpbufhold release 0 hold
vrelease release 0 pwl(0 1 24n 1 24.1n 0)
.model hold sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* step control as in gain.sp
.option method=trap reltol=1e-4 trtol=20
.control
* Settle for 25 ns, then two IF periods of 1219 LO cycles each
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(vdd) i(vdd)
save v(xdut.xrx.iflip) v(xdut.xrx.iflin) v(xdut.xrx.iflqp) v(xdut.xrx.iflqn)
save v(xdut.xrx.xcore.gip) v(xdut.xrx.xcore.gin) v(xdut.xrx.xcore.gqp) v(xdut.xrx.xcore.gqn)
save @n.xdut.xrx.xlna.xm1.nsg13_lv_nmos[ids] @n.xdut.xrx.xlna.xmbias.nsg13_lv_nmos[ids]
tran 50p 1025n 0 10p
echo "tstop 1025e-9" > gain_stop.txt

* DC levels over the last two IF periods
meas tran m_idd avg i(vdd) from=25n to=1025n
meas tran m_vif1 avg v(xdut.xrx.iflip) from=25n to=1025n
meas tran m_vif2 avg v(xdut.xrx.iflin) from=25n to=1025n
meas tran m_vif3 avg v(xdut.xrx.iflqp) from=25n to=1025n
meas tran m_vif4 avg v(xdut.xrx.iflqn) from=25n to=1025n
meas tran m_vg1 avg v(xdut.xrx.xcore.gip) from=25n to=1025n
meas tran m_vg2 avg v(xdut.xrx.xcore.gin) from=25n to=1025n
meas tran m_vg3 avg v(xdut.xrx.xcore.gqp) from=25n to=1025n
meas tran m_vg4 avg v(xdut.xrx.xcore.gqn) from=25n to=1025n
meas tran m_im1 avg @n.xdut.xrx.xlna.xm1.nsg13_lv_nmos[ids] from=25n to=1025n
meas tran m_irep avg @n.xdut.xrx.xlna.xmbias.nsg13_lv_nmos[ids] from=25n to=1025n

* Write the DC levels and the IF waveforms for gain_post.py
meas tran m_vdd avg v(vdd) from=25n to=1025n
let m_power = -m_idd*m_vdd*1e3
echo "power_mw $&m_power" > gain_dc.txt
echo "vdd $&m_vdd" >> gain_dc.txt
echo "vif $&m_vif1 $&m_vif2 $&m_vif3 $&m_vif4" >> gain_dc.txt
echo "gate $&m_vg1 $&m_vg2 $&m_vg3 $&m_vg4" >> gain_dc.txt
echo "m1 $&m_im1 $&m_irep" >> gain_dc.txt
* Write the run's own last time, because linearize fills its grid up to the stop time even after a
* run that ended early
let tran_end = vecmax(time)
echo "tran_end $&tran_end" >> gain_stop.txt
* Resample on the 50 ps print grid to keep the record small
linearize v(ifip) v(ifin) v(ifqp) v(ifqn)
wrdata gain_if.txt v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
