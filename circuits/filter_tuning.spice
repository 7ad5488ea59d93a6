* channel filter tuning loop

* CMOS transmission gate
* Both devices are needed because the signals sit near 0.6 VDD, where an NMOS alone barely turns
* on at 1.08 V. Minimum length keeps the channel charge small.
.subckt filter_tuning_gate a b ph phb vdd vss wn=1u wp=2u
xmn a ph b vss sg13_lv_nmos w={wn} l=0.13u
xmp a phb b vdd sg13_lv_pmos w={wp} l=0.13u
.ends filter_tuning_gate

* inverter
.subckt filter_tuning_inv a y vdd vss wn=0.5u wp=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l={l}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l}
.ends filter_tuning_inv

* two-input NOR
.subckt filter_tuning_nor a b y vdd vss
xmna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpa y a m vdd sg13_lv_pmos w=2u l=0.13u
xmpb m b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends filter_tuning_nor

* non-overlapping phases from the reference clock
* ph1 is high while refclk is low and ph2 while it is high. Each NOR waits for the other phase to
* fall through a slow inverter pair (0.5 um long), which leaves about 1 ns between the phases.
.subckt filter_tuning_clock refclk ph1 ph1b ph2 ph2b vdd vss
xi0 refclk clkb vdd vss filter_tuning_inv
xn1 refclk ph2 p1 vdd vss filter_tuning_nor
xn2 clkb ph1 p2 vdd vss filter_tuning_nor

* delay and buffer phase 1
xd1a p1 d1a vdd vss filter_tuning_inv l=0.5u wn=0.5u wp=1u
xd1b d1a d1b vdd vss filter_tuning_inv l=0.5u wn=0.5u wp=1u
xb1a d1b ph1b vdd vss filter_tuning_inv wn=1u wp=2u
xb1b ph1b ph1 vdd vss filter_tuning_inv wn=1u wp=2u

* delay and buffer phase 2
xd2a p2 d2a vdd vss filter_tuning_inv l=0.5u wn=0.5u wp=1u
xd2b d2a d2b vdd vss filter_tuning_inv l=0.5u wn=0.5u wp=1u
xb2a d2b ph2b vdd vss filter_tuning_inv wn=1u wp=2u
xb2b ph2b ph2 vdd vss filter_tuning_inv wn=1u wp=2u
.ends filter_tuning_clock

* switched-capacitor reference branch
* In phase 1 the capacitor takes the reference across it reversed. In phase 2 it sits across the
* master's node pair, so that each cycle it removes C (vref + vnode) from outp and returns it to
* outn. With vnode held at zero the branch is a current of f C vref, and its averaged equivalent
* is that current plus a resistor of 1/(f C) across the node.
* 0.78 pF, half of 1.5625 pF, because it is charged to twice the master pair's input difference.
* The gates are wide because any current still flowing at the end of a phase is an error of the
* charge that no hold can see. With 1 um NMOS the tuned gm came out 5 % low at tt.
.subckt filter_tuning_sc refp refn outp outn ph1 ph1b ph2 ph2b vdd vss
xcref top bottom cap_cmim w=22.8u l=22.8u
xs1 top refn ph1 ph1b vdd vss filter_tuning_gate wn=4u wp=12u
xs2 bottom refp ph1 ph1b vdd vss filter_tuning_gate wn=4u wp=12u
xs3 top outp ph2 ph2b vdd vss filter_tuning_gate wn=4u wp=12u
xs4 bottom outn ph2 ph2b vdd vss filter_tuning_gate wn=4u wp=12u
.ends filter_tuning_sc

* two-step sample and hold
* Takes in during the sample phase and passes it to out in the transfer phase, so that out always
* holds the level of the instant the sample phase ended and never sees its transient.
.subckt filter_tuning_hold in out sa sab tr trb vdd vss
xss in s sa sab vdd vss filter_tuning_gate
xst s out tr trb vdd vss filter_tuning_gate
xcs s vss cap_cmim w=13u l=13u
xch out vss cap_cmim w=13u l=13u
.ends filter_tuning_hold

* reference strings
* String A gives the master's inputs, tap pairs at 0.559 VDD plus and minus 12.5 mV (r1) and 25 mV
* (r2) at about 5 uA, from identical 2.8 kohm segments. Nothing switched loads it. Its centre sits
* 25 mV under the filter's vcm at 1.2 V, where the nodes' common-mode loops hold the filter's
* states (20 to 50 mV under vcm over the corners), because the tuned gm follows its input level by
* about 2 % for 10 mV. String B is the same total and the same segments, so its s2
* pair carries exactly the r2 difference, but it sits near 0.82 VDD, where the PMOS switches of the
* reference branch conduct at ss_cold. Its tap vm, 0.75 VDD, sets the master node's mean.
.subckt filter_tuning_ref r2p r1p r1n r2n s2p s2n vm vdd vss
xrt vdd r2p vss rppd w=0.5u l=192.8u
xra1 r2p r1p vss rppd w=0.5u l=5.385u
xrm1 r1p r1m vss rppd w=0.5u l=5.385u
xrm2 r1m r1n vss rppd w=0.5u l=5.385u
xra2 r1n r2n vss rppd w=0.5u l=5.385u
xrb r2n vss vss rppd w=0.5u l=247.2u
xrtb vdd s2p vss rppd w=0.5u l=60u
xrb1 s2p s1p vss rppd w=0.5u l=5.385u
xrb2 s1p s1m vss rppd w=0.5u l=5.385u
xrb3 s1m s1n vss rppd w=0.5u l=5.385u
xrb4 s1n s2n vss rppd w=0.5u l=5.385u
xrbm s2n vm vss rppd w=0.5u l=34u
xrbb vm vss vss rppd w=0.5u l=346u
.ends filter_tuning_ref

* master transconductors and their node
* The master is a difference of two filter_gm cells: two units at the input difference d less half
* a unit at 2d. The unit's large-signal gain rises nearly in proportion to the signal, because the
* triode device's source follows the lower terminal, so 2 gm(d) - gm(2d) matches the small-signal
* gm of one unit within 0.7 % at every corner where a single unit at d = 25 mV is 1 to 3 % high.
* The node is 2.5 units for the cells' sinks, and the extra 0.2 pF across it sets the node's
* sawtooth near 40 mV.
.subckt filter_tuning_master ap an bp bn outp outn vtune vbn vcm vcas vdd vss
xa ap an outp outn vtune vbn vcas vss filter_gm k=2
xb bn bp outp outn vtune vbn vcas vss filter_gm k=0.5
xnode outp outn vcm vbn vdd vss filter_cmfb k=2.5 kc=1
xcd outp outn cap_cmim w=11.5u l=11.5u
.ends filter_tuning_master

* loop amplifier
* Two stages with Miller compensation, 5 uA each. The first stage is 4 um long for gain, and the
* second stage's PMOS is two copies of a mirror device at twice its current, so that the systematic
* offset stays a small part of the node's 0.25 mV for each percent of gm error. The PMOS devices
* are wide enough to stay in weak inversion, because at ss_hot vtune sits 0.18 V below VDD.
* Every device is made of 2 um fingers like the bias diode, because in weak inversion the current
* of a finger depends on its width.
* A rise of inp over inn lowers out.
.subckt filter_tuning_amp inp inn out vbn vdd vss
xmt tail vbn vss vss sg13_lv_nmos w=2u l=2u
xm1 d1 inp tail vss sg13_lv_nmos w=8u l=4u ng=4
xm2 x inn tail vss sg13_lv_nmos w=8u l=4u ng=4
xm3 d1 d1 vdd vdd sg13_lv_pmos w=16u l=4u ng=8
xm4 x d1 vdd vdd sg13_lv_pmos w=16u l=4u ng=8
xm5 out x vdd vdd sg13_lv_pmos w=32u l=4u ng=16
xm6 out vbn vss vss sg13_lv_nmos w=2u l=2u

* compensation, with a nulling resistor near 1/gm of the second stage
xrz x z vss rppd w=0.5u l=40u
xcc z out cap_cmim w=50u l=50u
.ends filter_tuning_amp

* tuning loop
* The loop sets vtune so that the master's small-signal gm equals f_ref C_ref, 25 uS a unit, from
* the 16 MHz reference clock. The master's inputs sit at the filter's vcm, as its cells' do, and
* its node at 0.75 VDD, which its cascodes keep from its gm. The switches work only there and near
* 0.82 VDD, because at ss_cold on 1.08 V neither device of a gate conducts at 0.58 VDD. The
* amplifier sees the node sampled at the end of phase 2.
.subckt filter_tuning refclk vtune vbn vcm vcas vdd vss
xclock refclk ph1 ph1b ph2 ph2b vdd vss filter_tuning_clock
xref r2p r1p r1n r2n s2p s2n vm vdd vss filter_tuning_ref

xmaster r1p r1n r2p r2n outp outn vtune vbn vm vcas vdd vss filter_tuning_master
xsc s2p s2n outp outn ph1 ph1b ph2 ph2b vdd vss filter_tuning_sc

* sample the node for the amplifier
xhop outp hp ph2 ph2b ph1 ph1b vdd vss filter_tuning_hold
xhon outn hn ph2 ph2b ph1 ph1b vdd vss filter_tuning_hold
xamp hp hn vtune vbn vdd vss filter_tuning_amp

* hold capacitor, 2 pF besides the filter's gates
xchold vtune vss cap_cmim w=36.5u l=36.5u
.ends filter_tuning
