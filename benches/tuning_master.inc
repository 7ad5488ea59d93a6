* Tuning loop alone, for the held-tuning filter testbenches

* The loop runs on the deck's own ifilt, vcm and vcas through its own supply meter. vtune_start is
* the level that the tuning testbench settles to at the corner, so that a short run settles.
vtuneclk tuneclk 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
vtuning vdd vddtuning 0
xtuning tuneclk vtuneloop ifilt vcm vcas vddtuning 0 filter_tuning
ctuninggates vtuneloop 0 3p

* Start the loop near the states that it settles to at the corner: vtune, the amplifier's inner node
* and its sampled inputs. The resistor across the master node gives the operating point, where the
* clock stands still, a defined node difference. The loop holds the node's sampled difference at
* zero, so the resistor carries no current on average.
.ic v(vtuneloop)={vtune_start} v(xtuning.xamp.x)={amp_start} v(xtuning.hp)={node_start}
+ v(xtuning.hn)={node_start}
rtuningnode xtuning.outp xtuning.outn 5meg
