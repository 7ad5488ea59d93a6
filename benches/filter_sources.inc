* Channel filter behind the front end's IF followers, its tuning pin on a bench source

* supplies, the filter's through its own meter
vdd vdd 0 {vdd}
vfilt vdd vddf 0

* bias cell, its LNA output into a diode and the divider's output tied off
xbias vdd 0 ilna vbrf vbrf vpbuf vpg vdd ifilt bias
xlnaload ilna ilna 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* IF nodes, each the switching quad's load (RL and its capacitor) driven by the stimulus
* vif is the level that the IF loop holds; the sources' AC and transient parts come from the testbench.
.param vif=0.35
xrlip sip nip 0 rppd w=2u l=2.8u
xrlin sin nin 0 rppd w=2u l=2.8u
xrlqp sqp nqp 0 rppd w=2u l=2.8u
xrlqn sqn nqn 0 rppd w=2u l=2.8u
ccip nip 0 1p
ccin nin 0 1p
ccqp nqp 0 1p
ccqn nqn 0 1p

* followers
xbufip nip ifip vpbuf vdd 0 if_buffer
xbufin nin ifin vpbuf vdd 0 if_buffer
xbufqp nqp ifqp vpbuf vdd 0 if_buffer
xbufqn nqn ifqn vpbuf vdd 0 if_buffer

* filter, its tuning pin held at the loop's level, and its loads
vhold vtune 0 {vtune_held}
xf ifip ifin ifqp ifqn oip oin oqp oqn vtune vcm vcas ifilt vddf 0 channel_filter_core
cop oip 0 1p
con oin 0 1p
coq oqp 0 1p
coqn oqn 0 1p
