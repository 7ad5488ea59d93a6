* Held-phase levels for the receiver testbenches
.control
* Run the LO for 60 ns and read the plateaus of the cycle after 140 LO periods, once the
* gate coupling (about 7 ns) has settled
save v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
save v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn)
* Trapezoidal rule at a 10 ps limit, as the gain testbench. Against gear at 5 ps it moved the held
* levels by 0.1 mV and no figure of noise, s11, ifflat or ring by more than 0.006 dB, in a third
* less time.
option method=trap
tran 2p 60n 0 10p
meas tran on_ip avg v(xdut.xcore.gip) from=58.1198n to=58.2562n
meas tran off_ip avg v(xdut.xcore.gip) from=57.9132n to=58.0496n
meas tran on_in avg v(xdut.xcore.gin) from=57.9132n to=58.0496n
meas tran off_in avg v(xdut.xcore.gin) from=58.1198n to=58.2562n
meas tran on_qp avg v(xdut.xcore.gqp) from=58.2231n to=58.3595n
meas tran off_qp avg v(xdut.xcore.gqp) from=58.0165n to=58.1529n
meas tran on_qn avg v(xdut.xcore.gqn) from=58.0165n to=58.1529n
meas tran off_qn avg v(xdut.xcore.gqn) from=58.2231n to=58.3595n
echo "plateau $&on_ip $&off_ip $&on_in $&off_in $&on_qp $&off_qp $&on_qn $&off_qn" > held.txt
echo "windows 58.1198e-9 58.2562e-9 57.9132e-9 58.0496e-9 58.2231e-9 58.3595e-9 58.0165e-9 58.1529e-9" >> held.txt
* Write 15 digits, so two close time steps never print as one time
set numdgt=15
wrdata held_wave.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)

* Keep the held gate levels as variables, because each analysis opens a new plot
set hold_on_ip = "$&on_ip"
set hold_off_ip = "$&off_ip"
set hold_on_in = "$&on_in"
set hold_off_in = "$&off_in"
set hold_on_qp = "$&on_qp"
set hold_off_qp = "$&off_qp"
set hold_on_qn = "$&on_qn"
set hold_off_qn = "$&off_qn"

* Cut the pins from the loop's output and drive them from their own sources
alter rtieip = 1e12
alter rtiein = 1e12
alter rtieqp = 1e12
alter rtieqn = 1e12
alter rholdip = 1m
alter rholdin = 1m
alter rholdqp = 1m
alter rholdqn = 1m

* Hold state off and record the IF and gate levels
alter vhip dc = $hold_off_ip
alter vhin dc = $hold_off_in
alter vhqp dc = $hold_off_qp
alter vhqn dc = $hold_off_qn
op
echo "state_off $&v(xdut.iflip) $&v(xdut.iflin) $&v(xdut.iflqp) $&v(xdut.iflqn) $&v(xdut.xcore.gip) $&v(xdut.xcore.gin) $&v(xdut.xcore.gqp) $&v(xdut.xcore.gqn)" >> held.txt

* Step every IF node by 100 uA for its load resistance
alter @iprobeip[dc] = 100e-6
alter @iprobein[dc] = 100e-6
alter @iprobeqp[dc] = 100e-6
alter @iprobeqn[dc] = 100e-6
op
echo "probe_dc 100e-6 $&v(xdut.iflip) $&v(xdut.iflin) $&v(xdut.iflqp) $&v(xdut.iflqn)" >> held.txt
alter @iprobeip[dc] = 0
alter @iprobein[dc] = 0
alter @iprobeqp[dc] = 0
alter @iprobeqn[dc] = 0

* Sweep each IF node's impedance over 20 LO harmonics with every switch off.
* Each sweep is recorded next to a sweep without the test drive, because the testbench's
* own AC sources also reach these nets.
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
set appendwrite
alter @iprobeip[acmag] = 1
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @iprobeip[acmag] = 0
alter @iprobein[acmag] = 1
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @iprobein[acmag] = 0
alter @iprobeqp[acmag] = 1
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @iprobeqp[acmag] = 0
alter @iprobeqn[acmag] = 1
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @iprobeqn[acmag] = 0

* Drive each gate-bias pin in state ip_qp for the gate-to-IF capacitance of its switches
alter vhip dc = $hold_on_ip
alter vhin dc = $hold_off_in
alter vhqp dc = $hold_on_qp
alter vhqn dc = $hold_off_qn
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @vhip[acmag] = 1
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @vhip[acmag] = 0
alter @vhin[acmag] = 1
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @vhin[acmag] = 0
alter @vhqp[acmag] = 1
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @vhqp[acmag] = 0
alter @vhqn[acmag] = 1
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @vhqn[acmag] = 0

* Drive each gate-bias pin in state in_qn for the gate-to-IF capacitance of its switches
alter vhip dc = $hold_off_ip
alter vhin dc = $hold_on_in
alter vhqp dc = $hold_off_qp
alter vhqn dc = $hold_on_qn
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @vhip[acmag] = 1
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @vhip[acmag] = 0
alter @vhin[acmag] = 1
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @vhin[acmag] = 0
alter @vhqp[acmag] = 1
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @vhqp[acmag] = 0
alter @vhqn[acmag] = 1
ac lin 20 2.42e9 48.4e9
wrdata held_ac.txt v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn) v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
alter @vhqn[acmag] = 0
unset appendwrite

* Hold state ip_qp and record the IF and gate levels
alter vhip dc = $hold_on_ip
alter vhin dc = $hold_off_in
alter vhqp dc = $hold_on_qp
alter vhqn dc = $hold_off_qn
op
echo "state_ip_qp $&v(xdut.iflip) $&v(xdut.iflin) $&v(xdut.iflqp) $&v(xdut.iflqn) $&v(xdut.xcore.gip) $&v(xdut.xcore.gin) $&v(xdut.xcore.gqp) $&v(xdut.xcore.gqn)" >> held.txt

* Hold state in_qp and record the IF and gate levels
alter vhip dc = $hold_off_ip
alter vhin dc = $hold_on_in
alter vhqp dc = $hold_on_qp
alter vhqn dc = $hold_off_qn
op
echo "state_in_qp $&v(xdut.iflip) $&v(xdut.iflin) $&v(xdut.iflqp) $&v(xdut.iflqn) $&v(xdut.xcore.gip) $&v(xdut.xcore.gin) $&v(xdut.xcore.gqp) $&v(xdut.xcore.gqn)" >> held.txt

* Hold state in_qn and record the IF and gate levels
alter vhip dc = $hold_off_ip
alter vhin dc = $hold_on_in
alter vhqp dc = $hold_off_qp
alter vhqn dc = $hold_on_qn
op
echo "state_in_qn $&v(xdut.iflip) $&v(xdut.iflin) $&v(xdut.iflqp) $&v(xdut.iflqn) $&v(xdut.xcore.gip) $&v(xdut.xcore.gin) $&v(xdut.xcore.gqp) $&v(xdut.xcore.gqn)" >> held.txt

* Hold state ip_qn and record the IF and gate levels
alter vhip dc = $hold_on_ip
alter vhin dc = $hold_off_in
alter vhqp dc = $hold_off_qp
alter vhqn dc = $hold_on_qn
op
echo "state_ip_qn $&v(xdut.iflip) $&v(xdut.iflin) $&v(xdut.iflqp) $&v(xdut.iflqn) $&v(xdut.xcore.gip) $&v(xdut.xcore.gin) $&v(xdut.xcore.gqp) $&v(xdut.xcore.gqn)" >> held.txt
.endc
