* LO, supply and IF loads of the gain testbench

.param flo=2.42e9 frf=2.44e9 tlo={1/flo} tedge=50p
.param prf_dbm=-40 emf={sqrt(8*50*1e-3*pow(10, prf_dbm/10))}

* supply
vdd vdd 0 {vdd}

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

* IF loads
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p

