indfold channel filter, phase margin of every node's common-mode loop with the tuning held

.include $ROOT/circuits/indfold.spice
.include $ROOT/circuits/channel_filter.spice
.include $ROOT/benches/filter_sources.inc

* IF nodes at their level, no signal
vsip sip 0 dc {vif}
vsin sin 0 dc {vif}
vsqp sqp 0 dc {vif}
vsqn sqn 0 dc {vif}

.control
* Inject at each node's sense gates in turn. The sources lift each output 1 V over its gate.
let pm_min = 1000
* node 1 of path I
alter @v.xf.xi.xl1.vinjp[acmag] = 1
alter @v.xf.xi.xl1.vinjn[acmag] = 1
ac dec 20 1e4 1e9
let tloop = -(v(xf.xi.xl1.gp) + v(xf.xi.xl1.gn) + 2)/(v(xf.xi.xl1.gp) + v(xf.xi.xl1.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_i1 = $&pm"
alter @v.xf.xi.xl1.vinjp[acmag] = 0
alter @v.xf.xi.xl1.vinjn[acmag] = 0

* node 2 of path I
alter @v.xf.xi.xl2.vinjp[acmag] = 1
alter @v.xf.xi.xl2.vinjn[acmag] = 1
ac dec 20 1e4 1e9
let tloop = -(v(xf.xi.xl2.gp) + v(xf.xi.xl2.gn) + 2)/(v(xf.xi.xl2.gp) + v(xf.xi.xl2.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_i2 = $&pm"
alter @v.xf.xi.xl2.vinjp[acmag] = 0
alter @v.xf.xi.xl2.vinjn[acmag] = 0

* node 3 of path I
alter @v.xf.xi.xl3.vinjp[acmag] = 1
alter @v.xf.xi.xl3.vinjn[acmag] = 1
ac dec 20 1e4 1e9
let tloop = -(v(xf.xi.xl3.gp) + v(xf.xi.xl3.gn) + 2)/(v(xf.xi.xl3.gp) + v(xf.xi.xl3.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_i3 = $&pm"
alter @v.xf.xi.xl3.vinjp[acmag] = 0
alter @v.xf.xi.xl3.vinjn[acmag] = 0

* node 4 of path I
alter @v.xf.xi.xl4.vinjp[acmag] = 1
alter @v.xf.xi.xl4.vinjn[acmag] = 1
ac dec 20 1e4 1e9
let tloop = -(v(xf.xi.xl4.gp) + v(xf.xi.xl4.gn) + 2)/(v(xf.xi.xl4.gp) + v(xf.xi.xl4.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_i4 = $&pm"
alter @v.xf.xi.xl4.vinjp[acmag] = 0
alter @v.xf.xi.xl4.vinjn[acmag] = 0

* node 5 of path I
alter @v.xf.xi.xl5.vinjp[acmag] = 1
alter @v.xf.xi.xl5.vinjn[acmag] = 1
ac dec 20 1e4 1e9
let tloop = -(v(xf.xi.xl5.gp) + v(xf.xi.xl5.gn) + 2)/(v(xf.xi.xl5.gp) + v(xf.xi.xl5.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_i5 = $&pm"
alter @v.xf.xi.xl5.vinjp[acmag] = 0
alter @v.xf.xi.xl5.vinjn[acmag] = 0

* node 1 of path Q
alter @v.xf.xq.xl1.vinjp[acmag] = 1
alter @v.xf.xq.xl1.vinjn[acmag] = 1
ac dec 20 1e4 1e9
let tloop = -(v(xf.xq.xl1.gp) + v(xf.xq.xl1.gn) + 2)/(v(xf.xq.xl1.gp) + v(xf.xq.xl1.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_q1 = $&pm"
alter @v.xf.xq.xl1.vinjp[acmag] = 0
alter @v.xf.xq.xl1.vinjn[acmag] = 0

* node 2 of path Q
alter @v.xf.xq.xl2.vinjp[acmag] = 1
alter @v.xf.xq.xl2.vinjn[acmag] = 1
ac dec 20 1e4 1e9
let tloop = -(v(xf.xq.xl2.gp) + v(xf.xq.xl2.gn) + 2)/(v(xf.xq.xl2.gp) + v(xf.xq.xl2.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_q2 = $&pm"
alter @v.xf.xq.xl2.vinjp[acmag] = 0
alter @v.xf.xq.xl2.vinjn[acmag] = 0

* node 3 of path Q
alter @v.xf.xq.xl3.vinjp[acmag] = 1
alter @v.xf.xq.xl3.vinjn[acmag] = 1
ac dec 20 1e4 1e9
let tloop = -(v(xf.xq.xl3.gp) + v(xf.xq.xl3.gn) + 2)/(v(xf.xq.xl3.gp) + v(xf.xq.xl3.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_q3 = $&pm"
alter @v.xf.xq.xl3.vinjp[acmag] = 0
alter @v.xf.xq.xl3.vinjn[acmag] = 0

* node 4 of path Q
alter @v.xf.xq.xl4.vinjp[acmag] = 1
alter @v.xf.xq.xl4.vinjn[acmag] = 1
ac dec 20 1e4 1e9
let tloop = -(v(xf.xq.xl4.gp) + v(xf.xq.xl4.gn) + 2)/(v(xf.xq.xl4.gp) + v(xf.xq.xl4.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_q4 = $&pm"
alter @v.xf.xq.xl4.vinjp[acmag] = 0
alter @v.xf.xq.xl4.vinjn[acmag] = 0

* node 5 of path Q
alter @v.xf.xq.xl5.vinjp[acmag] = 1
alter @v.xf.xq.xl5.vinjn[acmag] = 1
ac dec 20 1e4 1e9
let tloop = -(v(xf.xq.xl5.gp) + v(xf.xq.xl5.gn) + 2)/(v(xf.xq.xl5.gp) + v(xf.xq.xl5.gn))
.include $ROOT/benches/filtercm_margin.ctl
echo "cm_pm_q5 = $&pm"
alter @v.xf.xq.xl5.vinjp[acmag] = 0
alter @v.xf.xq.xl5.vinjn[acmag] = 0

echo "cm_pm_deg = $&pm_min"
.endc
.end
