* indfold LNA

.subckt lna rfin rfout ilna vdd vss

* input DC block
xcblock rfin ngate_in cap_cmim w=63u l=63u ; 6 pF, 11 ohm at 2.44 GHz, large so that Lg stays short

* matching coils
xlg ngate_in ngate vss coil l=7.12n ; resonates M1's Cgs behind the 150 fF pad, its 11 ohm loss is the largest noise term left
xls nsource vss vss coil l=0.79n ; sets the 50 ohm real part together with the Lg loss and gate resistance

* gain devices
* The RF model puts a fixed 40 ohm gate connection (RGO) in series with every instance, whatever
* its finger count. M1 is therefore drawn as 16 cells of 10 fingers, which leaves 2.5 ohm of gate
* resistance instead of 40 ohm, and M2 as 12 cells.
xm1 ncasc ngate nsource vss sg13_lv_nmos w=20u l=0.13u ng=10 m=16 rfmode=1 ; 320 um balances Lg loss against channel noise at 4 mA, L min for fT
xm2 rfout ilna ncasc vss sg13_lv_nmos w=20u l=0.13u ng=10 m=12 rfmode=1 ; 240 um, 3/4 of M1 to cut the drain node capacitance

* bias replica
* The replica copies the whole cascode, so M1 and its replica see the same VDS. At L = 0.13 um
* the output conductance would otherwise move M1's current by 17 % over supply and corners.
xrcas ilna nrepg vss rppd w=1u l=13.3u ; 3.5 kohm, lifts the cascode gate 0.35 V above M1's gate
xmbcas nrepg ilna nrepd vss sg13_lv_nmos w=6u l=0.13u ng=3 ; 3 of M2's 120 fingers
xmbias nrepd nrepg nreps vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 4 of M1's 160 fingers, 100 uA in gives 4 mA
xrrep nreps vss vss rppd w=8u l=0.6u ; 28 ohm, trims the ratio back to 40 against the DC drop across Ls
xcbias nrepg vss cap_cmim w=37u l=37u ; 2 pF, holds the gate feed quiet at RF
xccas ilna vss cap_cmim w=37u l=37u ; 2 pF, AC ground for the cascode gate
xrbias nrepg ngate vss rppd w=0.5u l=77u ; 39 kohm feed, far above the gate node impedance

* tuned load
xld vdd rfout vss coil l=4.2n ; loaded Q near 3 with Rd, the coil loss and the RF pair
xrd vdd rfout vss rppd w=4u l=3.5u ; 245 ohm, sets 20 dB from the source to the RF pair gate
xctune vdd rfout cap_cmim w=18.9u l=18.9u ; 536 fF, tunes the tank to 2.44 GHz with the drain and load capacitance

* wire loads
xwgate ngate vss cparasitic c=20f
xwout rfout vss cparasitic c=20f

.ends lna
