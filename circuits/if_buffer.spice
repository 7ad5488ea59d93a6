* IF source follower

.subckt if_buffer in out vpbuf vdd vss

* follower
* weak inversion at 250 uA keeps VSG near 0.45 V, n-well at source removes body effect
xmf vss in out out sg13_lv_pmos w=40u l=0.13u ng=10
* current source, ten fingers of the bias cell's 25 uA diode
xmcs out vpbuf vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10

* wire load
xwo out vss cparasitic c=20f
.ends if_buffer
