indfold DSB noise figure, .noise estimate with the switches held at each LO phase

.include $ROOT/benches/held_rx.inc
.param frf=2.44e9 prf_dbm=-40 emf={sqrt(8*50*1e-3*pow(10, prf_dbm/10))}

* RF source at 290 K, 50 ohm at 0 V DC, tone for the conversion gain
vrf rfs 0 dc 0 ac 1 sin(0 {emf} {frf})
rsrc rfs rfin 50 temp=16.85

.option method=gear reltol=1e-4
.control
* Silence the RF tone while the held levels are read, so that the IF signal does not move the
* plateaus or the running switch currents of the held guard
let tone = @vrf[sin]
let amplitude = tone[1]
let frequency = tone[2]
set tone_amplitude = "$&amplitude"
set tone_frequency = "$&frequency"
alter @vrf[sin] = [ 0 0 $tone_frequency ]
.endc
.include $ROOT/benches/held.ctl
.control
set sqrnoise

* Restore the tone
alter @vrf[sin] = [ 0 $tone_amplitude $tone_frequency ]

* Run the gain transient with the gates on the loop's output
foreach phase ip in qp qn
  alter rtie$phase = 1m
  alter rhold$phase = 1e12
end
delete all
save v(ifip) v(ifin) v(ifqp) v(ifqn)
* tolerance as in gain.sp for the conversion gain, and back to 1e-4 for the noise runs
option reltol=1e-3
tran 2p 115n 0 10p
echo "tstop 115e-9" > noise_stop.txt
* Write 15 digits, so two close time steps never print as one time
set numdgt=15
wrdata noise_if_tone.txt v(ifip) v(ifin) v(ifqp) v(ifqn)

* Clear the save list, which would also cut the per-device noise out of the plots
delete all
option reltol=1e-4

* Drive the pins from their held sources again
foreach phase ip in qp qn
  alter rtie$phase = 1e12
  alter rhold$phase = 1m
end

* Hold state ip_qp, noise at RF on the drain nodes and at 2 MHz on each IF output
alter vhip dc = $hold_on_ip
alter vhin dc = $hold_off_in
alter vhqp dc = $hold_on_qp
alter vhqn dc = $hold_off_qn
noise v(xdut.a, xdut.b) vrf lin 1 2.44e9 2.44e9 1
print all > noise_rf_ip_qp.txt
noise v(ifip, ifin) vrf lin 1 2e6 2e6 1
print all > noise_i_ip_qp.txt
noise v(ifqp, ifqn) vrf lin 1 2e6 2e6 1
print all > noise_q_ip_qp.txt

* Hold state in_qp, noise at RF on the drain nodes and at 2 MHz on each IF output
alter vhip dc = $hold_off_ip
alter vhin dc = $hold_on_in
alter vhqp dc = $hold_on_qp
alter vhqn dc = $hold_off_qn
noise v(xdut.a, xdut.b) vrf lin 1 2.44e9 2.44e9 1
print all > noise_rf_in_qp.txt
noise v(ifip, ifin) vrf lin 1 2e6 2e6 1
print all > noise_i_in_qp.txt
noise v(ifqp, ifqn) vrf lin 1 2e6 2e6 1
print all > noise_q_in_qp.txt

* Hold state in_qn, noise at RF on the drain nodes and at 2 MHz on each IF output
alter vhip dc = $hold_off_ip
alter vhin dc = $hold_on_in
alter vhqp dc = $hold_off_qp
alter vhqn dc = $hold_on_qn
noise v(xdut.a, xdut.b) vrf lin 1 2.44e9 2.44e9 1
print all > noise_rf_in_qn.txt
noise v(ifip, ifin) vrf lin 1 2e6 2e6 1
print all > noise_i_in_qn.txt
noise v(ifqp, ifqn) vrf lin 1 2e6 2e6 1
print all > noise_q_in_qn.txt

* Hold state ip_qn, noise at RF on the drain nodes and at 2 MHz on each IF output
alter vhip dc = $hold_on_ip
alter vhin dc = $hold_off_in
alter vhqp dc = $hold_off_qp
alter vhqn dc = $hold_on_qn
noise v(xdut.a, xdut.b) vrf lin 1 2.44e9 2.44e9 1
print all > noise_rf_ip_qn.txt
noise v(ifip, ifin) vrf lin 1 2e6 2e6 1
print all > noise_i_ip_qn.txt
noise v(ifqp, ifqn) vrf lin 1 2e6 2e6 1
print all > noise_q_ip_qn.txt
.endc
.end
