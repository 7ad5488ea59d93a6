* Held-phase levels for the receiver testbenches
.control
* Run the LO for 60 ns and read the plateaus of the cycle after 140 LO periods, once the
* gate coupling (about 7 ns) has settled from the operating point's LO levels
save v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn) v(vbsw)
save @n.xdut.xcore.xsip1.nsg13_lv_pmos[ids] @n.xdut.xcore.xsip2.nsg13_lv_pmos[ids] @n.xdut.xcore.xsin1.nsg13_lv_pmos[ids] @n.xdut.xcore.xsin2.nsg13_lv_pmos[ids] @n.xdut.xcore.xsqp1.nsg13_lv_pmos[ids] @n.xdut.xcore.xsqp2.nsg13_lv_pmos[ids] @n.xdut.xcore.xsqn1.nsg13_lv_pmos[ids] @n.xdut.xcore.xsqn2.nsg13_lv_pmos[ids]
tran 2p 60n 0 5p
meas tran bias_sw avg v(vbsw) from=50n to=60n
meas tran on_ip avg v(xdut.xcore.gip) from=58.1198n to=58.2562n
meas tran off_ip avg v(xdut.xcore.gip) from=57.9132n to=58.0496n
meas tran on_in avg v(xdut.xcore.gin) from=57.9132n to=58.0496n
meas tran off_in avg v(xdut.xcore.gin) from=58.1198n to=58.2562n
meas tran on_qp avg v(xdut.xcore.gqp) from=58.2231n to=58.3595n
meas tran off_qp avg v(xdut.xcore.gqp) from=58.0165n to=58.1529n
meas tran on_qn avg v(xdut.xcore.gqn) from=58.0165n to=58.1529n
meas tran off_qn avg v(xdut.xcore.gqn) from=58.2231n to=58.3595n
meas tran run_sip1 avg @n.xdut.xcore.xsip1.nsg13_lv_pmos[ids] from=58.1198n to=58.2562n
meas tran run_sip2 avg @n.xdut.xcore.xsip2.nsg13_lv_pmos[ids] from=58.1198n to=58.2562n
meas tran run_sin1 avg @n.xdut.xcore.xsin1.nsg13_lv_pmos[ids] from=57.9132n to=58.0496n
meas tran run_sin2 avg @n.xdut.xcore.xsin2.nsg13_lv_pmos[ids] from=57.9132n to=58.0496n
meas tran run_sqp1 avg @n.xdut.xcore.xsqp1.nsg13_lv_pmos[ids] from=58.2231n to=58.3595n
meas tran run_sqp2 avg @n.xdut.xcore.xsqp2.nsg13_lv_pmos[ids] from=58.2231n to=58.3595n
meas tran run_sqn1 avg @n.xdut.xcore.xsqn1.nsg13_lv_pmos[ids] from=58.0165n to=58.1529n
meas tran run_sqn2 avg @n.xdut.xcore.xsqn2.nsg13_lv_pmos[ids] from=58.0165n to=58.1529n
echo "running $&run_sip1 $&run_sip2 $&run_sin1 $&run_sin2 $&run_sqp1 $&run_sqp2 $&run_sqn1 $&run_sqn2" > held.txt

* Keep the gate-bias offsets as variables, because each analysis opens a new plot
let hold = on_ip - bias_sw
set hold_on_ip = "$&hold"
let hold = off_ip - bias_sw
set hold_off_ip = "$&hold"
let hold = on_in - bias_sw
set hold_on_in = "$&hold"
let hold = off_in - bias_sw
set hold_off_in = "$&hold"
let hold = on_qp - bias_sw
set hold_on_qp = "$&hold"
let hold = off_qp - bias_sw
set hold_off_qp = "$&hold"
let hold = on_qn - bias_sw
set hold_on_qn = "$&hold"
let hold = off_qn - bias_sw
set hold_off_qn = "$&hold"

* Hold state off and record every switch current
alter vhip dc = $hold_off_ip
alter vhin dc = $hold_off_in
alter vhqp dc = $hold_off_qp
alter vhqn dc = $hold_off_qn
op
let held0 = @n.xdut.xcore.xsip1.nsg13_lv_pmos[ids]
let held1 = @n.xdut.xcore.xsip2.nsg13_lv_pmos[ids]
let held2 = @n.xdut.xcore.xsin1.nsg13_lv_pmos[ids]
let held3 = @n.xdut.xcore.xsin2.nsg13_lv_pmos[ids]
let held4 = @n.xdut.xcore.xsqp1.nsg13_lv_pmos[ids]
let held5 = @n.xdut.xcore.xsqp2.nsg13_lv_pmos[ids]
let held6 = @n.xdut.xcore.xsqn1.nsg13_lv_pmos[ids]
let held7 = @n.xdut.xcore.xsqn2.nsg13_lv_pmos[ids]
echo "state_off $&held0 $&held1 $&held2 $&held3 $&held4 $&held5 $&held6 $&held7" >> held.txt

* Hold state ip_qp and record every switch current
alter vhip dc = $hold_on_ip
alter vhin dc = $hold_off_in
alter vhqp dc = $hold_on_qp
alter vhqn dc = $hold_off_qn
op
let held0 = @n.xdut.xcore.xsip1.nsg13_lv_pmos[ids]
let held1 = @n.xdut.xcore.xsip2.nsg13_lv_pmos[ids]
let held2 = @n.xdut.xcore.xsin1.nsg13_lv_pmos[ids]
let held3 = @n.xdut.xcore.xsin2.nsg13_lv_pmos[ids]
let held4 = @n.xdut.xcore.xsqp1.nsg13_lv_pmos[ids]
let held5 = @n.xdut.xcore.xsqp2.nsg13_lv_pmos[ids]
let held6 = @n.xdut.xcore.xsqn1.nsg13_lv_pmos[ids]
let held7 = @n.xdut.xcore.xsqn2.nsg13_lv_pmos[ids]
echo "state_ip_qp $&held0 $&held1 $&held2 $&held3 $&held4 $&held5 $&held6 $&held7" >> held.txt

* Hold state in_qp and record every switch current
alter vhip dc = $hold_off_ip
alter vhin dc = $hold_on_in
alter vhqp dc = $hold_on_qp
alter vhqn dc = $hold_off_qn
op
let held0 = @n.xdut.xcore.xsip1.nsg13_lv_pmos[ids]
let held1 = @n.xdut.xcore.xsip2.nsg13_lv_pmos[ids]
let held2 = @n.xdut.xcore.xsin1.nsg13_lv_pmos[ids]
let held3 = @n.xdut.xcore.xsin2.nsg13_lv_pmos[ids]
let held4 = @n.xdut.xcore.xsqp1.nsg13_lv_pmos[ids]
let held5 = @n.xdut.xcore.xsqp2.nsg13_lv_pmos[ids]
let held6 = @n.xdut.xcore.xsqn1.nsg13_lv_pmos[ids]
let held7 = @n.xdut.xcore.xsqn2.nsg13_lv_pmos[ids]
echo "state_in_qp $&held0 $&held1 $&held2 $&held3 $&held4 $&held5 $&held6 $&held7" >> held.txt

* Hold state in_qn and record every switch current
alter vhip dc = $hold_off_ip
alter vhin dc = $hold_on_in
alter vhqp dc = $hold_off_qp
alter vhqn dc = $hold_on_qn
op
let held0 = @n.xdut.xcore.xsip1.nsg13_lv_pmos[ids]
let held1 = @n.xdut.xcore.xsip2.nsg13_lv_pmos[ids]
let held2 = @n.xdut.xcore.xsin1.nsg13_lv_pmos[ids]
let held3 = @n.xdut.xcore.xsin2.nsg13_lv_pmos[ids]
let held4 = @n.xdut.xcore.xsqp1.nsg13_lv_pmos[ids]
let held5 = @n.xdut.xcore.xsqp2.nsg13_lv_pmos[ids]
let held6 = @n.xdut.xcore.xsqn1.nsg13_lv_pmos[ids]
let held7 = @n.xdut.xcore.xsqn2.nsg13_lv_pmos[ids]
echo "state_in_qn $&held0 $&held1 $&held2 $&held3 $&held4 $&held5 $&held6 $&held7" >> held.txt

* Hold state ip_qn and record every switch current
alter vhip dc = $hold_on_ip
alter vhin dc = $hold_off_in
alter vhqp dc = $hold_off_qp
alter vhqn dc = $hold_on_qn
op
let held0 = @n.xdut.xcore.xsip1.nsg13_lv_pmos[ids]
let held1 = @n.xdut.xcore.xsip2.nsg13_lv_pmos[ids]
let held2 = @n.xdut.xcore.xsin1.nsg13_lv_pmos[ids]
let held3 = @n.xdut.xcore.xsin2.nsg13_lv_pmos[ids]
let held4 = @n.xdut.xcore.xsqp1.nsg13_lv_pmos[ids]
let held5 = @n.xdut.xcore.xsqp2.nsg13_lv_pmos[ids]
let held6 = @n.xdut.xcore.xsqn1.nsg13_lv_pmos[ids]
let held7 = @n.xdut.xcore.xsqn2.nsg13_lv_pmos[ids]
echo "state_ip_qn $&held0 $&held1 $&held2 $&held3 $&held4 $&held5 $&held6 $&held7" >> held.txt
.endc
