indfold IF level loop offset, loop cell and bias cell around a linear stand-in for the receiver

* supply
vdd vdd 0 {vdd}

* bias cell with its LNA output into a diode, and the loop cell
xbias vdd 0 ilna vbrf vbrf vpbuf vpg vdd vdd bias
xlnaload ilna ilna 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xloop if if if if vsense vsense vbsw vpg vdd 0 if_loop

* Receiver stand-in: the IF level falls 1.35 V for each volt on vbsw, through 0.35 V at
* vbsw = 0.64 V, as the level testbench shows at tt. Only the loop's own devices then set the error.
eplant if 0 vol='0.35 - 1.35*(v(vbsw) - 0.64)'

.control
op
let offset_mv = 1e3*(v(if) - 7/24.0638*v(vdd))
let vbsw_v = v(vbsw)
echo "loopoffset_vbsw_v = $&vbsw_v"
echo "offset_mv = $&offset_mv"
.endc
.end
