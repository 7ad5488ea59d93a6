indfold conversion gain and image rejection, 20 MHz IF

.include $ROOT/circuits/indfold.spice
.include $ROOT/benches/gain_sources.inc

* RF source, 50 ohm at 0 V DC
vrf rfs 0 dc 0 sin(0 {emf} {frf})
rsrc rfs rfin 50

* receiver
xdut rfin loip loin loqp loqn ifip ifin ifqp ifqn vdd 0 indfold

* Trapezoidal integration with a 10 ps limit
* Gear damps the 2.44 GHz tanks, by 0.03 dB of cg at a 10 ps step. The trapezoidal rule at 10 ps
* read cg within 0.003 dB of gear at 5 ps, with 40 % fewer Newton iterations. trtol=20 lets the
* step grow wherever the limit and the LO breakpoints allow it. reltol=1e-3 takes a quarter off the
* run. Against 1e-4 it moved cg by 0.005 dB or less and irr by 0.02 and 0.06 dB in the two mismatch
* samples near 45 dB (more above 54 dB, where the same error weighs more). The IF level, which needs
* the tighter tolerance, is read by the level testbench.
.option method=trap reltol=1e-3 trtol=20
.control
* Settle for 65 ns, which the IF level loop needs after the LO starts, then one IF period of 121
* LO cycles, whose halves gain_post.py checks against each other
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(vdd) i(vdd)
save @n.xdut.xrx.xlna.xm1.nsg13_lv_nmos[ids] @n.xdut.xrx.xlna.xmbias.nsg13_lv_nmos[ids]
save @n.xdut.xrx.xbufip.xmf.nsg13_lv_pmos[ids] @n.xdut.xrx.xbufin.xmf.nsg13_lv_pmos[ids]
save @n.xdut.xrx.xbufqp.xmf.nsg13_lv_pmos[ids] @n.xdut.xrx.xbufqn.xmf.nsg13_lv_pmos[ids]
save l.xdut.xrx.xtanks.xlt.lcoil#branch
tran 2p 115n 0 10p
echo "tstop 115e-9" > gain_stop.txt

* DC levels over the IF period
meas tran m_idd avg i(vdd) from=65n to=115n
meas tran m_im1 avg @n.xdut.xrx.xlna.xm1.nsg13_lv_nmos[ids] from=65n to=115n
meas tran m_irep avg @n.xdut.xrx.xlna.xmbias.nsg13_lv_nmos[ids] from=65n to=115n

* Follower currents, and the RF pair's from the tail coil, because the extracted core has no
* device probes
meas tran m_ifip avg @n.xdut.xrx.xbufip.xmf.nsg13_lv_pmos[ids] from=65n to=115n
meas tran m_ifin avg @n.xdut.xrx.xbufin.xmf.nsg13_lv_pmos[ids] from=65n to=115n
meas tran m_ifqp avg @n.xdut.xrx.xbufqp.xmf.nsg13_lv_pmos[ids] from=65n to=115n
meas tran m_ifqn avg @n.xdut.xrx.xbufqn.xmf.nsg13_lv_pmos[ids] from=65n to=115n
meas tran m_irf avg l.xdut.xrx.xtanks.xlt.lcoil#branch from=65n to=115n

* Write the DC levels and the IF waveforms for gain_post.py
meas tran m_vdd avg v(vdd) from=65n to=115n
let m_power = -m_idd*m_vdd*1e3
echo "power_mw $&m_power" > gain_dc.txt
echo "m1 $&m_im1 $&m_irep" >> gain_dc.txt
echo "followers $&m_ifip $&m_ifin $&m_ifqp $&m_ifqn" >> gain_dc.txt
echo "rf_pair $&m_irf" >> gain_dc.txt
* Write 15 digits, so two close time steps never print as one time
set numdgt=15
wrdata gain_if.txt v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
