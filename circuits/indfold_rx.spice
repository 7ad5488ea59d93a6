* indfold receiver with its LO divider and channel filter

* Receiver with the divider's supply and the filter's bias current brought out
.subckt indfold_rx_core rfin lo2p lo2n ifip ifin ifqp ifqn ifilt vdd vdddiv vss
xfe rfin loip loin loqp loqn ifip ifin ifqp ifqn vbsw vbsw vbsw vbsw vbsw vsense vsense idiv ifilt vdd vss indfold_core
xdiv lo2p lo2n loip loin loqp loqn idiv vdddiv vss lo_divider
.ends indfold_rx_core

* Receiver with its divider up to the IF followers, on one supply
* The filter's bias output is tied to its own source, so that it carries no current.
.subckt indfold_rx_if rfin lo2p lo2n ifip ifin ifqp ifqn vdd vss
xrx rfin lo2p lo2n ifip ifin ifqp ifqn vdd vdd vdd vss indfold_rx_core
.ends indfold_rx_if

* Receiver as placed, LO2 in and the filtered IF out
.subckt indfold_rx rfin lo2p lo2n refclk oip oin oqp oqn vdd vss
xrx rfin lo2p lo2n ifip ifin ifqp ifqn ifilt vdd vdd vss indfold_rx_core
xfilt ifip ifin ifqp ifqn oip oin oqp oqn refclk ifilt vdd vss channel_filter
.ends indfold_rx
