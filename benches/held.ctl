* Held-phase levels for the receiver testbenches
.control
* Run the LO for 92 ns and read the plateaus of the cycle after 220 LO periods, once the IF level
* loop has settled after the LO's start (within 1.1 mV at ss_cold, the slowest corner; at 58 ns it
* was still 27 mV high there, which moved the noise estimate by 0.1 dB)
save v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
save v(xdut.iflip) v(xdut.iflin) v(xdut.iflqp) v(xdut.iflqn)
* Trapezoidal rule at a 10 ps limit, as the gain testbench. Against gear at 5 ps it moved the held
* levels by 0.1 mV and no figure of noise, s11, ifflat or ring by more than 0.006 dB, in a third
* less time.
option method=trap
tran 2p 92n 0 10p
meas tran on_ip avg v(xdut.xcore.gip) from=91.1777n to=91.3140n
meas tran off_ip avg v(xdut.xcore.gip) from=90.9711n to=91.1074n
meas tran on_in avg v(xdut.xcore.gin) from=90.9711n to=91.1074n
meas tran off_in avg v(xdut.xcore.gin) from=91.1777n to=91.3140n
meas tran on_qp avg v(xdut.xcore.gqp) from=91.2810n to=91.4174n
meas tran off_qp avg v(xdut.xcore.gqp) from=91.0744n to=91.2107n
meas tran on_qn avg v(xdut.xcore.gqn) from=91.0744n to=91.2107n
meas tran off_qn avg v(xdut.xcore.gqn) from=91.2810n to=91.4174n
echo "plateau $&on_ip $&off_ip $&on_in $&off_in $&on_qp $&off_qp $&on_qn $&off_qn" > held.txt
echo "windows 91.1777e-9 91.3140e-9 90.9711e-9 91.1074e-9 91.2810e-9 91.4174e-9 91.0744e-9 91.2107e-9" >> held.txt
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
foreach phase ip in qp qn
  alter rtie$phase = 1e12
  alter rhold$phase = 1m
end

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
