* indfold receiver front end

* Receiver with the gate-bias pins and the loop's input brought out, for the held-phase and loop
* testbenches
.subckt indfold_core rfin loip loin loqp loqn ifip ifin ifqp ifqn vbip vbin vbqp vbqn vbsw vsense vamp idiv ifilt vdd vss
xpad rfin vdd vss pad_esd
xlna rfin rflna ilna vdd vss lna
xcore rflna a b t vbrf loip loin loqp loqn vbip vbin vbqp vbqn iflip iflin iflqp iflqn vdd vss mixer_core
xtanks a b t vdd vss fold_tanks
xbufip iflip ifip vpbuf vdd vss if_buffer
xbufin iflin ifin vpbuf vdd vss if_buffer
xbufqp iflqp ifqp vpbuf vdd vss if_buffer
xbufqn iflqn ifqn vpbuf vdd vss if_buffer
xbias vdd vss ilna vbrf vbrf vpbuf vpg idiv ifilt bias
xloop iflip iflin iflqp iflqn vsense vamp vbsw vpg vdd vss if_loop

* estimated LO wire loads from the pins to the quads
xwlip loip vss cparasitic c=30f
xwlin loin vss cparasitic c=30f
xwlqp loqp vss cparasitic c=30f
xwlqn loqn vss cparasitic c=30f
.ends indfold_core

* Receiver as placed: every LO phase takes its gate bias from the IF level loop
* Without the divider and the filter their bias outputs are tied to their own source, so that they
* carry no current.
.subckt indfold rfin loip loin loqp loqn ifip ifin ifqp ifqn vdd vss
xrx rfin loip loin loqp loqn ifip ifin ifqp ifqn vbsw vbsw vbsw vbsw vbsw vsense vsense vdd vdd vdd vss indfold_core
.ends indfold
