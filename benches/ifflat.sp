indfold IF load and follower flatness, switches held

.include $ROOT/benches/held_rx.inc

* RF source, idle
vrf rfs 0 dc 0
rsrc rfs rfin 50

* IF test currents, differential into each quad's load nodes
iip 0 xdut.iflip dc 0 ac 0.5
iin 0 xdut.iflin dc 0 ac -0.5
iqp 0 xdut.iflqp dc 0 ac 0.5
iqn 0 xdut.iflqn dc 0 ac -0.5

.option method=gear reltol=1e-4
.include $ROOT/benches/held.ctl
.control
* Hold the I and Q positive phases on and sweep the IF band
alter vhip dc = $hold_on_ip
alter vhin dc = $hold_off_in
alter vhqp dc = $hold_on_qp
alter vhqn dc = $hold_off_qn
save v(ifip) v(ifin) v(ifqp) v(ifqn)
ac dec 20 1e6 40e6
let zi = db(v(ifip) - v(ifin))
let zq = db(v(ifqp) - v(ifqn))
meas ac zi_max max zi from=2e6 to=20e6
meas ac zi_min min zi from=2e6 to=20e6
meas ac zq_max max zq from=2e6 to=20e6
meas ac zq_min min zq from=2e6 to=20e6
let ripple_i = zi_max - zi_min
let ripple_q = zq_max - zq_min
echo "ripple_i_db $&ripple_i" > figures.txt
echo "ripple_q_db $&ripple_q" >> figures.txt
let ripple = ripple_i
if ripple_q > ripple_i
  let ripple = ripple_q
end
echo "ripple_db $&ripple" >> figures.txt
.endc
.end
