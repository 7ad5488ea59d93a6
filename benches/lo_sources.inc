* Quadrature LO of the transient testbenches, needs the parameters tlo and tedge

* Trapezoid from 0 to 1 over one LO period, rising from 0 to tedge and falling from tlo/2
* The sources compute the pulse shape from time rather than using pulse(), because each pulse
* corner is a breakpoint that restarts the time step, eight times an LO period. The same waveform
* without breakpoints needs a quarter fewer Newton iterations.
.func lo_phase(t) {t - tlo*floor(t/tlo)}
.func lo_shape(t) {min(1, max(0, min(lo_phase(t)/tedge, (tlo/2 + tedge - lo_phase(t))/tedge)))}

* LO through 50 ohm, 40 ps 10-90 % edges, Q lags I by a quarter period
* loen at 0 V holds every LO pin low.
vloen loen 0 dc 1
blip lip0 0 v = vdd*v(loen)*lo_shape(time)
blin lin0 0 v = vdd*v(loen)*(1 - lo_shape(time))
blqp lqp0 0 v = vdd*v(loen)*lo_shape(time - tlo/4)
blqn lqn0 0 v = vdd*v(loen)*(1 - lo_shape(time - tlo/4))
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
