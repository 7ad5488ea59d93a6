indfold input match, switches held at one LO phase

.include $ROOT/benches/held_rx.inc

* RF source, 50 ohm at 0 V DC
vrf rfs 0 dc 0 ac 1
rsrc rfs rfin 50

.option method=gear reltol=1e-4
.include $ROOT/benches/held.ctl
.control
* Hold the I and Q positive phases on and read M1's bias
alter vhip dc = $hold_on_ip
alter vhin dc = $hold_off_in
alter vhqp dc = $hold_on_qp
alter vhqn dc = $hold_off_qn
save v(rfin) v(rfs)
op
let m1_ratio = @n.xdut.xlna.xm1.nsg13_lv_nmos[ids] / (40 * @n.xdut.xlna.xmbias.nsg13_lv_nmos[ids])
echo "m1_bias_ratio $&m1_ratio" > figures.txt

* Sweep the band and take the worst reflection
ac lin 85 2.4e9 2.4835e9
let zin = 50 * v(rfin) / (v(rfs) - v(rfin))
let gamma = db((zin - 50) / (zin + 50))
meas ac s11_worst max gamma
echo "s11_db $&s11_worst" >> figures.txt
.endc
.end
