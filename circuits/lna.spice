* indfold LNA

.subckt lna rfin rfout ilna vdd vss

* input DC block
xcblock rfin ngate_in cap_cmim w=63u l=63u ; 6 pF, 11 ohm at 2.44 GHz, large so that Lg stays short

* matching coils
xlg ngate_in ngate vss coil l=8.97n ; resonates the 0.56 pF seen at the gate in circuit, trimmed for S11 behind the 150 fF pad
xls nsource vss vss coil l=0.31n ; trimmed for a 50 ohm real part together with the Lg loss and gate resistance

* gain devices
xm1 ncasc ngate nsource vss sg13_lv_nmos w=240u l=0.13u ng=120 rfmode=1 ; 4 mA at gm/ID 11, L min for fT
xm2 rfout ilna ncasc vss sg13_lv_nmos w=240u l=0.13u ng=120 rfmode=1 ; same width as M1 for the lowest VGS
xcgs ngate nsource cap_cmim w=5u l=5u ; 38 fF only, because M1's own Cgs already sets the 18 dB gain

* bias replica
* The replica copies the whole cascode, so M1 and its replica see the same VDS. At L = 0.13 um
* the output conductance would otherwise move M1's current by 17 % over supply and corners.
xrcas ilna nrepg vss rppd w=1u l=13.3u ; 3.5 kohm, lifts the cascode gate 0.35 V above M1's gate
xmbcas nrepg ilna nrepd vss sg13_lv_nmos w=6u l=0.13u ng=3 ; 3 of M2's 120 fingers
xmbias nrepd nrepg vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; 3 of M1's 120 fingers, 100 uA in gives 4 mA
xcbias nrepg vss cap_cmim w=37u l=37u ; 2 pF, holds the gate feed quiet at RF
xccas ilna vss cap_cmim w=37u l=37u ; 2 pF, AC ground for the cascode gate
xrbias nrepg ngate vss rppd w=0.5u l=77u ; 39 kohm feed, far above the gate node impedance

* tuned load
xld vdd rfout vss coil l=3.4n ; loaded Q 2 with Rd and the coil loss
xrd vdd rfout vss rppd w=4u l=2u ; 130 ohm of body plus 17 ohm of heads, sets the gain
xctune vdd rfout cap_cmim w=21.2u l=21.2u ; 674 fF, tunes the tank to 2.44 GHz with the drain and load capacitance

* wire loads
xwgate ngate vss cparasitic c=20f
xwout rfout vss cparasitic c=20f

.ends lna
