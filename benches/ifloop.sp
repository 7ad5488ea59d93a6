indfold IF level loop, loop gain by series voltage injection and step response

.include $ROOT/circuits/indfold.spice
.param flo=2.42e9 tlo={1/flo} tedge=50p

* supply
vdd vdd 0 {vdd}

.include $ROOT/benches/lo_sources.inc

* RF source, 50 ohm at 0 V DC
rsrc rfin 0 50

* receiver with the loop opened at the amplifier's input
xdut rfin loip loin loqp loqn ifip ifin ifqp ifqn vbip vbin vbqp vbqn vbsw vsense vamp vdd vdd vdd 0 indfold_core

* Series voltage injection between the sense node and the amplifier's gate
* The gate draws no current, so the loop gain is T = -v(vsense)/v(vamp). The same source steps the
* loop's input by 10 mV at 100 ns for the step response.
vinj vamp vsense dc 0 ac 1 pwl(0 0 100n 0 100.5n 10m)

* gate-bias pins, each offset from the loop's output by its held level
vhip vbip vbsw dc 0
vhin vbin vbsw dc 0
vhqp vbqp vbsw dc 0
vhqn vbqn vbsw dc 0

* follower loads
cip ifip 0 2p
cin ifin 0 2p
cqp ifqp 0 2p
cqn ifqn 0 2p

.option method=trap reltol=1e-4 trtol=20
.control
* Start the LO, settle for 100 ns, then step the loop's input
save v(vsense) v(vamp) v(vbsw)
save v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn)
tran 2p 200n 0 10p

* Read the plateaus of the cycle before the step, as held.ctl does 40 ns earlier
meas tran bias_sw avg v(vbsw) from=95n to=99.2n
meas tran on_ip avg v(xdut.xcore.gip) from=99.4421n to=99.5785n
meas tran off_in avg v(xdut.xcore.gin) from=99.4421n to=99.5785n
meas tran on_qp avg v(xdut.xcore.gqp) from=99.5455n to=99.6818n
meas tran off_qn avg v(xdut.xcore.gqn) from=99.5455n to=99.6818n

* Step response of the IF common mode, averaged over five LO periods to take out the LO ripple
let before = 0
let after = 0
meas tran before avg v(vsense) from=90n to=100n
meas tran after avg v(vsense) from=180n to=200n
let step = after - before
let step_mv = 1e3*step
echo "ifloop_vbsw_v = $&bias_sw"
echo "ifloop_step_mv = $&step_mv"
let peak = 0
let tsettle = 0
if step < -5e-3
  let low = 1
  let last = 100e-9
  let t0 = 100e-9
  while t0 < 198e-9
    let t1 = t0 + 5*4.1322314e-10
    meas tran window avg v(vsense) from=$&t0 to=$&t1
    if window < low
      let low = window
    end
    if abs(window - after) > 0.02*abs(step)
      let last = t1
    end
    let t0 = t1
  end
  let peak = 100*(after - low)/abs(step)
  if peak < 0
    let peak = 0
  end
  let tsettle = 1e9*(last - 100e-9)
  echo "step_overshoot_pct = $&peak"
  echo "step_settle_ns = $&tsettle"
end

* Hold state ip_qp, each gate pin offset from the loop's output by its plateau
let hold = on_ip - bias_sw
set hold_ip = "$&hold"
let hold = off_in - bias_sw
set hold_in = "$&hold"
let hold = on_qp - bias_sw
set hold_qp = "$&hold"
let hold = off_qn - bias_sw
set hold_qn = "$&hold"
alter vhip dc = $hold_ip
alter vhin dc = $hold_in
alter vhqp dc = $hold_qp
alter vhqn dc = $hold_qn

* Loop gain with the switches held
ac dec 40 10k 2g
let tloop = -v(vsense)/v(vamp)
.endc
.include $ROOT/benches/loopgain.ctl

.end
