* LO, supply and IF loads of the gain testbench

.param flo=2.42e9 frf=2.44e9 tlo={1/flo} tedge=50p
.param prf_dbm=-40 emf={sqrt(8*50*1e-3*pow(10, prf_dbm/10))}

* supply
vdd vdd 0 {vdd}

.include $ROOT/benches/lo_sources.inc

* IF loads
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p

