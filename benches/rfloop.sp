indfold RF pair bias loop, loop gain by series voltage injection at the replica's gate

* supply
vdd vdd 0 {vdd}

* bias cell, its LNA output into a diode
xbias vdd 0 ilna vbrf vbrep vpbuf vpg vdd vdd bias
xlnaload ilna ilna 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* Series voltage injection between vbrf and the replica's gate, which draws no current, so the
* loop gain is T = -v(vbrf)/v(vbrep)
vinj vbrep vbrf dc 0 ac 1

* RF pair and its tanks on vbrf, LO pins at mid-supply, gate bias near its running level
xcore rfin a b t vbrf lo lo lo lo vbsw vbsw vbsw vbsw iflip iflin iflqp iflqn vdd 0 mixer_core
xtanks a b t vdd 0 fold_tanks
rsrc rfin 0 50
vlo lo 0 {vdd/2}
vsw vbsw 0 {vdd/2}

.control
save vbrf vbrep
ac dec 40 1k 1g
let tloop = -v(vbrf)/v(vbrep)
.endc
.include $ROOT/benches/loopgain.ctl
.end
