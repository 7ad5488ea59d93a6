indfold LO divider holding its division over 80 ns

.include $ROOT/circuits/indfold.spice
.include $ROOT/circuits/indfold_rx.spice

* LO2 at the band's lowest channel unless a row sets f2
.param f2=4.8e9

.include $ROOT/benches/divider_rx.inc

* A divider just outside its lock range keeps step for tens of nanoseconds before it slips, so the
* run lasts 80 ns and dividerhold_post.py reads every 16 LO2 periods of it. Integration as in
* divider.sp, but with a 10 ps step limit, which read every window and both slips tried (12 um LO2
* MIMs at 4.8 GHz, 17 um at 4.4 GHz, fast transistors on 1.08 V) as 5 ps did, in 40 % less time.
* 20 ps moved the first slip by 3 ns.
.option method=trap reltol=1e-3
.control
save v(lo2p) v(lo2n) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(vdd)
tran 1p 80n 0 10p
echo "tstop 80e-9" > divider_stop.txt
meas tran m_vdd avg v(vdd) from=0 to=80n
echo "vdd $&m_vdd" > divider_dc.txt
set numdgt=15
wrdata divider_lo.txt v(lo2p) v(lo2n) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
.endc
.end
