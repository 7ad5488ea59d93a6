* folded mixer core

.subckt mixer_core rfin a b t vbrf loip loin loqp loqn vbip vbin vbqp vbqn ifip ifin ifqp ifqn vdd vss

* RF pair
* about 2.3 mA each at tt from the bias cell's replica, L min for fT, 4 um fingers
xm3 a g3 t vss sg13_lv_nmos w=72u l=0.13u ng=18 rfmode=1
xm4 b g4 t vss sg13_lv_nmos w=72u l=0.13u ng=18 rfmode=1
* coupling 10x the pair's gate capacitance, under 1 dB of divider loss
xcrf rfin g3 cap_cmim w=25.8u l=25.8u
* AC ground on the idle gate, 4 pF
xcgnd g4 vss cap_cmim w=51.6u l=51.6u
* gate bias 20 kohm, well above the 50 ohm source reflected through the LNA
xrg3 vbrf g3 vss rppd w=0.5u l=38u
xrg4 vbrf g4 vss rppd w=0.5u l=38u
* neutralization, each equal to the RF device's Cgd, from the opposite drain
xcn3 b g3 cap_cmim w=4.4u l=4.4u
xcn4 a g4 cap_cmim w=4.4u l=4.4u

* quad I
* 24 um2 of gate for matching. L = 0.5 um cuts the flicker noise that a conducting switch puts
* straight into RL at the IF, because the drain coils ground its source there. The width keeps the
* on-state overdrive near 0.45 V, so the on gate level stays near 0.2 V at ss_hot.
* Four 12 um fingers halve the devices that the extracted row puts into every transient.
xsip1 ifip gip a vdd sg13_lv_pmos w=48u l=0.5u ng=4
xsin1 ifin gin a vdd sg13_lv_pmos w=48u l=0.5u ng=4
xsip2 ifin gip b vdd sg13_lv_pmos w=48u l=0.5u ng=4
xsin2 ifip gin b vdd sg13_lv_pmos w=48u l=0.5u ng=4

* quad Q
xsqp1 ifqp gqp a vdd sg13_lv_pmos w=48u l=0.5u ng=4
xsqn1 ifqn gqn a vdd sg13_lv_pmos w=48u l=0.5u ng=4
xsqp2 ifqn gqp b vdd sg13_lv_pmos w=48u l=0.5u ng=4
xsqn2 ifqp gqn b vdd sg13_lv_pmos w=48u l=0.5u ng=4

* LO coupling, one MIM per gate
* 400 fF against the gate's and the wiring's capacitance sets k near 0.68, so that the off switches
* stay under 1 % of the on current at slow, hot corners with best-case MIMs
xccip1 loip gip cap_cmim w=14.4u l=18.4u
xccip2 loip gip cap_cmim w=14.4u l=18.4u
xccin1 loin gin cap_cmim w=14.4u l=18.4u
xccin2 loin gin cap_cmim w=14.4u l=18.4u
xccqp1 loqp gqp cap_cmim w=14.4u l=18.4u
xccqp2 loqp gqp cap_cmim w=14.4u l=18.4u
xccqn1 loqn gqn cap_cmim w=14.4u l=18.4u
xccqn2 loqn gqn cap_cmim w=14.4u l=18.4u

* gate bias, one rppd per LO phase
* 5 kohm puts the coupling corner near 30 MHz, under LO/20, and settles the gates in 5 ns
xrbip vbip gip vss rppd w=1u l=19.2u
xrbin vbin gin vss rppd w=1u l=19.2u
xrbqp vbqp gqp vss rppd w=1u l=19.2u
xrbqn vbqn gqn vss rppd w=1u l=19.2u

* IF loads
* 400 ohm at 2 um width for matching, the same unit as the bias cell's Rref, VIF = Ion x RL.
* About 1 mA on the plateau keeps the switches from clipping below -23 dBm at every corner.
xrlip ifip vss vss rppd w=2u l=2.8u
xrlin ifin vss vss rppd w=2u l=2.8u
xrlqp ifqp vss vss rppd w=2u l=2.8u
xrlqn ifqn vss vss rppd w=2u l=2.8u
* LO and RF ripple filter, pole near 300 MHz
xcfip ifip vss cap_cmim w=25.8u l=25.8u
xcfin ifin vss cap_cmim w=25.8u l=25.8u
xcfqp ifqp vss cap_cmim w=25.8u l=25.8u
xcfqn ifqn vss cap_cmim w=25.8u l=25.8u

.ends mixer_core
