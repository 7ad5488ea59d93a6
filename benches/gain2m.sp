indfold conversion gain at the product IF of 2 MHz

.include $ROOT/circuits/indfold.spice
.param flo=2.438e9 frf=2.44e9 tlo={1/flo} tedge=50p
.param prf_dbm=-40 emf={sqrt(8*50*1e-3*pow(10, prf_dbm/10))}

* supply
vdd vdd 0 {vdd}

* RF source, 50 ohm at 0 V DC
vrf rfs 0 dc 0 sin(0 {emf} {frf})
rsrc rfs rfin 50

.include $ROOT/benches/lo_sources.inc

* receiver and its IF loads
xdut rfin loip loin loqp loqn ifip ifin ifqp ifqn vdd 0 indfold
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p

* step control as in gain.sp
.option method=trap reltol=1e-3 trtol=20
.control
* Settle for 65 ns, as gain.sp does for the IF level loop, then one IF period of 1219 LO cycles
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(vdd) i(vdd)
save @n.xdut.xrx.xlna.xm1.nsg13_lv_nmos[ids] @n.xdut.xrx.xlna.xmbias.nsg13_lv_nmos[ids]
save @n.xdut.xrx.xbufip.xmf.nsg13_lv_pmos[ids] @n.xdut.xrx.xbufin.xmf.nsg13_lv_pmos[ids]
save @n.xdut.xrx.xbufqp.xmf.nsg13_lv_pmos[ids] @n.xdut.xrx.xbufqn.xmf.nsg13_lv_pmos[ids]
save l.xdut.xrx.xtanks.xlt.lcoil#branch
tran 50p 565n 0 10p
echo "tstop 565e-9" > gain_stop.txt

* DC levels over the IF period
meas tran m_idd avg i(vdd) from=65n to=565n
meas tran m_im1 avg @n.xdut.xrx.xlna.xm1.nsg13_lv_nmos[ids] from=65n to=565n
meas tran m_irep avg @n.xdut.xrx.xlna.xmbias.nsg13_lv_nmos[ids] from=65n to=565n

* Follower currents, and the RF pair's from the tail coil, because the extracted core has no
* device probes
meas tran m_ifip avg @n.xdut.xrx.xbufip.xmf.nsg13_lv_pmos[ids] from=65n to=565n
meas tran m_ifin avg @n.xdut.xrx.xbufin.xmf.nsg13_lv_pmos[ids] from=65n to=565n
meas tran m_ifqp avg @n.xdut.xrx.xbufqp.xmf.nsg13_lv_pmos[ids] from=65n to=565n
meas tran m_ifqn avg @n.xdut.xrx.xbufqn.xmf.nsg13_lv_pmos[ids] from=65n to=565n
meas tran m_irf avg l.xdut.xrx.xtanks.xlt.lcoil#branch from=65n to=565n

* Write the DC levels and the IF waveforms for gain_post.py
meas tran m_vdd avg v(vdd) from=65n to=565n
let m_power = -m_idd*m_vdd*1e3
echo "power_mw $&m_power" > gain_dc.txt
echo "m1 $&m_im1 $&m_irep" >> gain_dc.txt
echo "followers $&m_ifip $&m_ifin $&m_ifqp $&m_ifqn" >> gain_dc.txt
echo "rf_pair $&m_irf" >> gain_dc.txt
* Write the run's own last time, because linearize fills its grid up to the stop time even after a
* run that ended early
let tran_end = vecmax(time)
echo "tran_end $&tran_end" >> gain_stop.txt
* Resample on the 50 ps print grid to keep the record small
linearize v(ifip) v(ifin) v(ifqp) v(ifqn)
wrdata gain_if.txt v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
