* folded mixer core

.subckt mixer_core rfin a b t vbrf loip loin loqp loqn vbip vbin vbqp vbqn ifip ifin ifqp ifqn vdd vss

* RF pair
* 2 mA each at 0.25 V overdrive, gm 16 mS, L min for fT
xm3 a g3 t vss sg13_lv_nmos w=48u l=0.13u ng=24 rfmode=1
xm4 b g4 t vss sg13_lv_nmos w=48u l=0.13u ng=24 rfmode=1
* coupling 10x the pair's gate capacitance, under 1 dB of divider loss
xcrf rfin g3 cap_cmim w=25.8u l=25.8u
* AC ground on the idle gate, 4 pF
xcgnd g4 vss cap_cmim w=51.6u l=51.6u
* gate bias 20 kohm, well above the 50 ohm source reflected through the LNA
xrg3 vbrf g3 vss rppd w=0.5u l=38u
xrg4 vbrf g4 vss rppd w=0.5u l=38u
* neutralization, each equal to the RF device's Cgd, from the opposite drain
xcn3 b g3 cap_cmim w=3.6u l=3.6u
xcn4 a g4 cap_cmim w=3.6u l=3.6u

* quad I
* 4.8 um2 of gate for 0.2 % current sigma, 0.7 mA on at 0.3 V overdrive
xsip1 ifip gip a vdd sg13_lv_pmos w=32u l=0.15u ng=8
xsin1 ifin gin a vdd sg13_lv_pmos w=32u l=0.15u ng=8
xsip2 ifin gip b vdd sg13_lv_pmos w=32u l=0.15u ng=8
xsin2 ifip gin b vdd sg13_lv_pmos w=32u l=0.15u ng=8

* quad Q
xsqp1 ifqp gqp a vdd sg13_lv_pmos w=32u l=0.15u ng=8
xsqn1 ifqn gqn a vdd sg13_lv_pmos w=32u l=0.15u ng=8
xsqp2 ifqn gqp b vdd sg13_lv_pmos w=32u l=0.15u ng=8
xsqn2 ifqp gqn b vdd sg13_lv_pmos w=32u l=0.15u ng=8

* LO coupling, one MIM per gate
* 2 x 60 fF against about 62 fF of two gates sets k near 0.66
xccip1 loip gip cap_cmim w=6.8u l=6.8u
xccip2 loip gip cap_cmim w=6.8u l=6.8u
xccin1 loin gin cap_cmim w=6.8u l=6.8u
xccin2 loin gin cap_cmim w=6.8u l=6.8u
xccqp1 loqp gqp cap_cmim w=6.8u l=6.8u
xccqp2 loqp gqp cap_cmim w=6.8u l=6.8u
xccqn1 loqn gqn cap_cmim w=6.8u l=6.8u
xccqn2 loqn gqn cap_cmim w=6.8u l=6.8u

* gate bias, one rppd per LO phase
* 20 kohm puts the coupling corner near 50 MHz, under LO/20
xrbip vbip gip vss rppd w=0.5u l=38u
xrbin vbin gin vss rppd w=0.5u l=38u
xrbqp vbqp gqp vss rppd w=0.5u l=38u
xrbqn vbqn gqn vss rppd w=0.5u l=38u

* IF loads
* 500 ohm at 2 um width for 0.1 % matching, VIF = 0.7 mA x RL
xrlip ifip vss vss rppd w=2u l=3.6u
xrlin ifin vss vss rppd w=2u l=3.6u
xrlqp ifqp vss vss rppd w=2u l=3.6u
xrlqn ifqn vss vss rppd w=2u l=3.6u
* LO and RF ripple filter, pole near 300 MHz
xcfip ifip vss cap_cmim w=25.8u l=25.8u
xcfin ifin vss cap_cmim w=25.8u l=25.8u
xcfqp ifqp vss cap_cmim w=25.8u l=25.8u
xcfqn ifqn vss cap_cmim w=25.8u l=25.8u

* estimated wire loads
xwa a vss cparasitic c=40f
xwb b vss cparasitic c=40f
xwt t vss cparasitic c=30f
xwg3 g3 vss cparasitic c=15f
xwgip gip vss cparasitic c=10f
xwgin gin vss cparasitic c=10f
xwgqp gqp vss cparasitic c=10f
xwgqn gqn vss cparasitic c=10f
xwip ifip vss cparasitic c=20f
xwin ifin vss cparasitic c=20f
xwqp ifqp vss cparasitic c=20f
xwqn ifqn vss cparasitic c=20f
.ends mixer_core
