* IF source follower

.subckt if_buffer in out vpbuf vdd vss

* follower
* 320 um keeps VSG near 0.5 V at 250 uA, so the IF peak plus VSG leaves the current source in
* saturation at 1.08 V. The n-well at the source removes body effect, and 160 um2 of gate keeps
* the flicker noise low at 2 MHz. Its Cgs is bootstrapped, so the IF node sees little of it.
xmf vss in out out sg13_lv_pmos w=320u l=0.5u ng=40
* current source, ten units of the bias cell's 25 uA diode at 4 um fingers for a low VSD at saturation
xmcs out vpbuf vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20

* wire load
xwo out vss cparasitic c=20f
.ends if_buffer
