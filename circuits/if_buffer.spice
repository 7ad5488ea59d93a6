* IF source follower

.subckt if_buffer in out vpbuf vdd vss

* follower
* moderate inversion (gm/ID 9) at 250 uA, VSG 0.55 V at tt, n-well at source removes body effect,
* 40 um2 of gate keeps its flicker noise near the load resistor's at 2 MHz
xmf vss in out out sg13_lv_pmos w=80u l=0.5u ng=10
* current source, ten fingers of the bias cell's 25 uA diode
xmcs out vpbuf vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10

* wire load
xwo out vss cparasitic c=20f
.ends if_buffer
