indfold IF level and gate bias once settled after the LO starts

.include $ROOT/circuits/indfold.spice
.include $ROOT/benches/gain_sources.inc

* RF source, 50 ohm at 0 V DC, no tone
vrf rfs 0 dc 0
rsrc rfs rfin 50

* receiver
xdut rfin loip loin loqp loqn ifip ifin ifqp ifqn vdd 0 indfold

* trapezoidal rule at a 10 ps limit as in gain.sp, at reltol=1e-4
.option method=trap reltol=1e-4 trtol=20
.control
* Run 200 ns from the LO's start and average the levels over the last 121 LO cycles
* The loop settles the IF common mode within 1 mV in 45 to 80 ns after the LO starts.
save v(vdd) i(vdd)
save v(xdut.xrx.iflip) v(xdut.xrx.iflin) v(xdut.xrx.iflqp) v(xdut.xrx.iflqn)
save v(xdut.xrx.xcore.gip) v(xdut.xrx.xcore.gin) v(xdut.xrx.xcore.gqp) v(xdut.xrx.xcore.gqn)
tran 2p 200n 0 10p
echo "tstop 200e-9" > level_stop.txt

meas tran m_idd avg i(vdd) from=150n to=200n
meas tran m_vdd avg v(vdd) from=150n to=200n
meas tran m_vif1 avg v(xdut.xrx.iflip) from=150n to=200n
meas tran m_vif2 avg v(xdut.xrx.iflin) from=150n to=200n
meas tran m_vif3 avg v(xdut.xrx.iflqp) from=150n to=200n
meas tran m_vif4 avg v(xdut.xrx.iflqn) from=150n to=200n
meas tran m_vg1 avg v(xdut.xrx.xcore.gip) from=150n to=200n
meas tran m_vg2 avg v(xdut.xrx.xcore.gin) from=150n to=200n
meas tran m_vg3 avg v(xdut.xrx.xcore.gqp) from=150n to=200n
meas tran m_vg4 avg v(xdut.xrx.xcore.gqn) from=150n to=200n

* Write the settled levels and the IF common mode for level_post.py
let m_power = -m_idd*m_vdd*1e3
echo "power_mw $&m_power" > level_dc.txt
echo "vdd $&m_vdd" >> level_dc.txt
echo "vif $&m_vif1 $&m_vif2 $&m_vif3 $&m_vif4" >> level_dc.txt
echo "gate $&m_vg1 $&m_vg2 $&m_vg3 $&m_vg4" >> level_dc.txt
let common = (v(xdut.xrx.iflip) + v(xdut.xrx.iflin) + v(xdut.xrx.iflqp) + v(xdut.xrx.iflqn)) / 4
set numdgt=15
wrdata level_cm.txt common
.endc
.end
