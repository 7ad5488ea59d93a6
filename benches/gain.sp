indfold conversion gain and image rejection, 20 MHz IF

.include $ROOT/circuits/indfold.spice
.include $ROOT/benches/gain_sources.inc

* RF source, 50 ohm at 0 V DC
vrf rfs 0 dc 0 sin(0 {emf} {frf})
rsrc rfs rfin 50

* receiver
xdut rfin loip loin loqp loqn ifip ifin ifqp ifqn vdd 0 indfold

* Bias line hold
* Once the LO runs, the quad gates draw a net charge from vbsw, which recovers with a 60 ns time
* constant and moved the IF level by 3 mV between the two measured periods. The IF outputs' start
* from their operating point also kicks vpbuf, which recovers in 15 ns. A 1 nF store holds each line
* at its operating point until 24 ns, 1 ns before the measured window.
cvbswhold vbswhold 0 1n
svbswhold xdut.vbsw vbswhold release 0 hold
cvpbufhold vpbufhold 0 1n
svpbufhold xdut.xrx.vpbuf vpbufhold release 0 hold
vrelease release 0 pwl(0 1 24n 1 24.1n 0)
.model hold sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* Trapezoidal integration with a 10 ps limit
* Gear damps the 2.44 GHz tanks, by 0.03 dB of cg at a 10 ps step. The trapezoidal rule at 10 ps
* read cg within 0.003 dB of gear at 5 ps, with 40 % fewer Newton iterations. trtol=20 lets the
* step grow wherever the limit and the LO breakpoints allow it.
.option method=trap reltol=1e-4 trtol=20
.control
* Settle for 25 ns, then two IF periods of 121 LO cycles each
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(vdd) i(vdd)
save v(xdut.xrx.iflip) v(xdut.xrx.iflin) v(xdut.xrx.iflqp) v(xdut.xrx.iflqn)
save v(xdut.xrx.xcore.gip) v(xdut.xrx.xcore.gin) v(xdut.xrx.xcore.gqp) v(xdut.xrx.xcore.gqn)
save @n.xdut.xrx.xlna.xm1.nsg13_lv_nmos[ids] @n.xdut.xrx.xlna.xmbias.nsg13_lv_nmos[ids]
tran 2p 125n 0 10p
echo "tstop 125e-9" > gain_stop.txt

* DC levels over the last two IF periods
meas tran m_idd avg i(vdd) from=25n to=125n
meas tran m_vif1 avg v(xdut.xrx.iflip) from=25n to=125n
meas tran m_vif2 avg v(xdut.xrx.iflin) from=25n to=125n
meas tran m_vif3 avg v(xdut.xrx.iflqp) from=25n to=125n
meas tran m_vif4 avg v(xdut.xrx.iflqn) from=25n to=125n
meas tran m_vg1 avg v(xdut.xrx.xcore.gip) from=25n to=125n
meas tran m_vg2 avg v(xdut.xrx.xcore.gin) from=25n to=125n
meas tran m_vg3 avg v(xdut.xrx.xcore.gqp) from=25n to=125n
meas tran m_vg4 avg v(xdut.xrx.xcore.gqn) from=25n to=125n
meas tran m_im1 avg @n.xdut.xrx.xlna.xm1.nsg13_lv_nmos[ids] from=25n to=125n
meas tran m_irep avg @n.xdut.xrx.xlna.xmbias.nsg13_lv_nmos[ids] from=25n to=125n

* Write the DC levels and the IF waveforms for gain_post.py
meas tran m_vdd avg v(vdd) from=25n to=125n
let m_power = -m_idd*m_vdd*1e3
echo "power_mw $&m_power" > gain_dc.txt
echo "vdd $&m_vdd" >> gain_dc.txt
echo "vif $&m_vif1 $&m_vif2 $&m_vif3 $&m_vif4" >> gain_dc.txt
echo "gate $&m_vg1 $&m_vg2 $&m_vg3 $&m_vg4" >> gain_dc.txt
echo "m1 $&m_im1 $&m_irep" >> gain_dc.txt
* Write 15 digits, so two close time steps never print as one time
set numdgt=15
wrdata gain_if.txt v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
