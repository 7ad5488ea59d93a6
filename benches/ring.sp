indfold stability, ringing after a kick at the RF input

* The ring transients use trap integration with a 2 ps step limit. Gear damps a sustained
* 2.44 GHz oscillation at coarse steps, and the lone RLC tanks below prove the settings.
.include $ROOT/benches/held_rx.inc

* RF source, 50 ohm at 0 V DC, 20 ps 100 mV kick at 1 ns
vrf rfs 0 dc 0 pulse(0 0.1 1n 5p 5p 20p 1)
rsrc rfs rfin 50

* lone RLC tanks at 2.44 GHz, Q = 200 and Q = 10, kicked at the same time
ikick200 0 tank200 dc 0 pulse(0 1m 1n 5p 5p 20p 1)
ltank200 tank200 0 4.5n
ctank200 tank200 0 945f
rtank200 tank200 0 13.8k
ikick10 0 tank10 dc 0 pulse(0 1m 1n 5p 5p 20p 1)
ltank10 tank10 0 4.5n
ctank10 tank10 0 945f
rtank10 tank10 0 690

.option method=gear reltol=1e-4
.include $ROOT/benches/held.ctl
.control
* Hold the LO pins low, so only the held gate levels act
alter vloen dc = 0
alter @vsip[pwl] = [ 0 0 50p 0 ]
alter @vsin[pwl] = [ 0 0 50p 0 ]
alter @vsqp[pwl] = [ 0 0 50p 0 ]
alter @vsqn[pwl] = [ 0 0 50p 0 ]
option method=trap
save v(xdut.rflna) v(xdut.a) v(xdut.b) v(tank200) v(tank10)

* Kick with the I and Q positive phases held on
alter vhip dc = $hold_on_ip
alter vhin dc = $hold_off_in
alter vhqp dc = $hold_on_qp
alter vhqn dc = $hold_off_qn
tran 1p 26n 0 2p
* Write 15 digits, so two close time steps never print as one time
set numdgt=15
wrdata ring_held.txt v(xdut.rflna) v(xdut.a) v(xdut.b) v(tank200) v(tank10)

* Kick with every switch held off
alter vhip dc = $hold_off_ip
alter vhqp dc = $hold_off_qp
tran 1p 26n 0 2p
wrdata ring_off.txt v(xdut.rflna) v(xdut.a) v(xdut.b) v(tank200) v(tank10)
.endc
.end
