* indfold receiver with its LO divider

* Receiver with the divider's supply brought out, for its power
.subckt indfold_rx_core rfin lo2p lo2n ifip ifin ifqp ifqn vdd vdddiv vss
xfe rfin loip loin loqp loqn ifip ifin ifqp ifqn vbsw vbsw vbsw vbsw vbsw vsense vsense idiv vdd vss indfold_core
xdiv lo2p lo2n loip loin loqp loqn idiv vdddiv vss lo_divider
.ends indfold_rx_core

* Receiver as placed, on one supply
.subckt indfold_rx rfin lo2p lo2n ifip ifin ifqp ifqn vdd vss
xrx rfin lo2p lo2n ifip ifin ifqp ifqn vdd vdd vss indfold_rx_core
.ends indfold_rx
