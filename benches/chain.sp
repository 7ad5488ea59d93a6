indfold whole receiver on transistors, LO2 in and the filtered IF out, one RF tone

.include $ROOT/circuits/indfold.spice
.include $ROOT/circuits/indfold_rx.spice
.include $ROOT/circuits/channel_filter.spice

* LO at 2.44 GHz from LO2, RF 2 MHz above it (the wanted side) unless frf is set
.param flo=2.44e9 f2={2*flo} frf={flo + 2e6}
.param prf_dbm=-60 emf={sqrt(8*50*1e-3*pow(10, prf_dbm/10))}

* supply, LO2 and the radio's 16 MHz reference
vdd vdd 0 {vdd}
.include $ROOT/benches/lo2_sources.inc
vrefclk refclk 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)

* RF source, 50 ohm at 0 V DC
vrf rfs 0 dc 0 sin(0 {emf} {frf})
rsrc rfs rfin 50

* receiver and the filter's loads
xdut rfin lo2p lo2n refclk oip oin oqp oqn vdd 0 indfold_rx
cop oip 0 1p
con oin 0 1p
coq oqp 0 1p
coqn oqn 0 1p

* Start the latches off balance, the LO pins from mid-supply and the tuning loop at its typical
* states, as the divider and held-tuning testbenches do
.ic v(xdut.xrx.xdiv.mp)={vdd} v(xdut.xrx.xdiv.mn)={vdd-0.5} v(xdut.xrx.xdiv.sp)={vdd} v(xdut.xrx.xdiv.sn)={vdd-0.5}
+ v(xdut.xrx.loip)={vdd/2} v(xdut.xrx.loin)={vdd/2} v(xdut.xrx.loqp)={vdd/2} v(xdut.xrx.loqn)={vdd/2}
+ v(xdut.xfilt.vtune)=0.6621 v(xdut.xfilt.xtune.xamp.x)=0.7506 v(xdut.xfilt.xtune.hp)=0.8771
+ v(xdut.xfilt.xtune.hn)=0.8771

.option method=trap reltol=1e-3
.control
save v(oip) v(oin) v(oqp) v(oqn) v(xdut.xfilt.vtune)
tran 10p 4u 0 10p
echo "tstop 4e-6" > chain_stop.txt
set numdgt=15
linearize v(oip) v(oin) v(oqp) v(oqn) v(xdut.xfilt.vtune)
wrdata chain_out.txt v(oip) v(oin) v(oqp) v(oqn) v(xdut.xfilt.vtune)
.endc
.end
