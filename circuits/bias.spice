* Bias cell

.subckt bias vdd vss ilna vbrf vpbuf vbsw

* Constant-gm core
xmn1 vng vng vss vss sg13_lv_nmos w=40u l=1u ng=4 ; 10 uA at 0.25 uA/um, deep weak inversion holds the current cold
xmn2 vpg vng ncs vss sg13_lv_nmos w=640u l=1u ng=64 ; K = 16, a large UT ln K keeps ss_cold above 0.65 of typical
xrs ncs vss vss rppd w=1u l=38.5u ; 10 kohm, 10 uA with K = 16
xmp3 vng vpg vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ; unit mirror, 1 uA/um, L = 1 um for output resistance
xmp4 vpg vpg vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ; unit mirror diode

* Start-up
xmsp nsu vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ; weak pull-up, about 1 uA
xmss nsu vng vss vss sg13_lv_nmos w=20u l=1u ng=2 ; half of xmn1, 5 uA beats the pull-up once the core runs
xmsu vpg nsu vng vss sg13_lv_nmos w=1u l=1u ng=1 ; kicks both gate lines, gate-source reversed when running

* LNA bias current
xmpln ilna vpg vdd vdd sg13_lv_pmos w=100u l=1u ng=10 ; 10 units, 100 uA

* RF pair gate bias
* The replica's drain is held 0.15 to 0.4 V under vdd, near the pair's drains, because at
* L = 0.13 um the current rises by about a third per volt of VDS. xmpcg passes whatever the replica
* does not take into vbrf, where xmnbs sinks one unit, so the replica carries the other 16 units and
* the loop sets vbrf. xmpcg's gate sits one VSG of xmpgd and the drop across xrgp under vdd.
* xmprf's gate is filtered to keep the core's noise, 16 units of it, off the pair's gates at the
* 2 MHz IF, where it added 0.16 dB to the noise figure at tt.
xrfg vpg rfgate vss rppd w=0.5u l=190u ; 100 kohm
xcfg vdd rfgate cap_cmim w=40u l=40u ; 2.4 pF, 0.7 MHz corner
xmprf rfdrain rfgate vdd vdd sg13_lv_pmos w=170u l=1u ng=17 ; 16 units for the replica, one for xmpcg
xmnrf rfdrain vbrf rfsource vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; one of the pair's 36 fingers of 4 um
xrrs rfsource vss vss rppd w=4u l=3.6u ; 250 ohm, 36 times the tail coil's 6.9 ohm
xmpcg vbrf rfcasgate rfdrain rfdrain sg13_lv_pmos w=10u l=1u ng=1 ; one unit's current, bulk on its source to match xmpgd
xmpgd rfdiode rfdiode vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ; xmpcg's size and current, so the VSGs cancel
xrgp rfdiode rfcasgate vss rppd w=0.5u l=38u ; 20 kohm
xmngs rfcasgate vng vss vss sg13_lv_nmos w=40u l=1u ng=4 ; one unit, 12 uA at tt with its VDS, 0.25 V across xrgp
xmnbs rfsink vng vss vss sg13_lv_nmos w=40u l=1u ng=4 ; one unit, cascoded like the follower sink
xmnbc vbrf vcasn rfsink vss sg13_lv_nmos w=10u l=0.5u ng=2 ; xmncb's size and current
xcrf vbrf vss cap_cmim w=40u l=40u ; 2.4 pF, also the loop's dominant pole

* Follower current source gate line
* xmnpb is cascoded to run at xmn1's VDS. At vpbuf it ran 2.5 to 3.1 times xmn1 for a 2 to 1
* geometry. xmncb stands one cascode VGS above ncasref, a copy of vng, so xmnpc holds xmnpb's drain
* at vng.
xmpcb vcasn vpg vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ; one core unit, sets only the cascode level
xmnbx ncasref ncasref vss vss sg13_lv_nmos w=40u l=1u ng=4 ; xmn1's size and current, so ncasref sits at vng
xmncb vcasn vcasn ncasref vss sg13_lv_nmos w=10u l=0.5u ng=2 ; 5 uA per 5 um finger like xmnpc
xmnpb nbufsink vng vss vss sg13_lv_nmos w=100u l=1u ng=10 ; 2.5 times xmn1, 25 uA
xmnpc vpbuf vcasn nbufsink vss sg13_lv_nmos w=25u l=0.5u ng=5 ; leaves 0.2 V of VDS at ss_cold under vpbuf
xmppb vpbuf vpbuf vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; unit of the follower sources, 1/10 of each
xcpb vdd vpbuf cap_cmim w=40u l=40u ; 2.4 pF, held to vdd like the gate it drives

* Supply divider, alpha = 0.274, set so that VIF sits mid-window over the corners
xrdt vdd vdiv vss rppd w=1u l=276u ; 71 kohm, 12 uA divider
xrdb vdiv vss vss rppd w=1u l=104.3u ; 27 kohm

* Reference amplifier
xmpt ntail vpg vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ; one core unit, 10 uA tail
xmpi1 no1 vdiv ntail vdd sg13_lv_pmos w=2u l=2u ng=1 ; narrow for a large VSG, leaves room for the pass gate
xmpi2 ng nfb ntail vdd sg13_lv_pmos w=2u l=2u ng=1 ; matched to xmpi1
xmnl1 no1 no1 vss vss sg13_lv_nmos w=2u l=6u ng=1 ; 5 uA load, long for gain, wide for a low VGS that keeps gain at 1.08 V
xmnl2 ng no1 vss vss sg13_lv_nmos w=2u l=6u ng=1 ; matched to xmnl1
xccc ng vss cap_cmim w=26u l=26u ; 1 pF dominant pole
xrfb nref nfb vss rppd w=1u l=8u ; 2 kohm in the feedback path, loop gain is probed across it

* Pass device and Rref, 15 RL units
xmnp npa ng nref vss sg13_lv_nmos w=80u l=0.5u ng=8 ; 55 uA in weak inversion, a low VGS keeps the amplifier output off its input pair at ff_hot
xrref1 nref nrr1 vss rppd w=2u l=2.8u ; RL unit
xrref2 nrr1 nrr2 vss rppd w=2u l=2.8u ; RL unit
xrref3 nrr2 nrr3 vss rppd w=2u l=2.8u ; RL unit
xrref4 nrr3 nrr4 vss rppd w=2u l=2.8u ; RL unit
xrref5 nrr4 nrr5 vss rppd w=2u l=2.8u ; RL unit
xrref6 nrr5 nrr6 vss rppd w=2u l=2.8u ; RL unit
xrref7 nrr6 nrr7 vss rppd w=2u l=2.8u ; RL unit
xrref8 nrr7 nrr8 vss rppd w=2u l=2.8u ; RL unit
xrref9 nrr8 nrr9 vss rppd w=2u l=2.8u ; RL unit
xrref10 nrr9 nrr10 vss rppd w=2u l=2.8u ; RL unit
xrref11 nrr10 nrr11 vss rppd w=2u l=2.8u ; RL unit
xrref12 nrr11 nrr12 vss rppd w=2u l=2.8u ; RL unit
xrref13 nrr12 nrr13 vss rppd w=2u l=2.8u ; RL unit
xrref14 nrr13 nrr14 vss rppd w=2u l=2.8u ; RL unit
xrref15 nrr14 vss vss rppd w=2u l=2.8u ; RL unit

* Reference mirrors, Iref = 0.274 VDD / (15 RL)
xmpa npa npa vdd vdd sg13_lv_pmos w=160u l=2u ng=8 ; 0.3 uA/um, the lift source must saturate 0.2 V under vdd
xmpl vbsw npa vdd vdd sg13_lv_pmos w=100u l=2u ng=5 ; lift current 5/8 Iref, low enough an output resistance that vbsw settles in 20 ns
xmpm nsm npa vdd vdd sg13_lv_pmos w=40u l=2u ng=2 ; Iref/4 into the sink master
xmnm nsm nsm nsd vss sg13_lv_nmos w=20u l=2u ng=2 ; sink master, L = 2 um keeps DIBL out of the 13:1 ratio
xrnm nsd vss vss rppd w=2u l=13.6u ; 1.8 kohm, 25 mV of degeneration against the sink's VDS swing
* The sink's drain is the switch's on gate level, 0.2 V at ss_hot to 0.45 V at ff_cold, so the
* sink runs in weak inversion with light degeneration, saturated at the bottom of that range.
xmns nrg nsm nss vss sg13_lv_nmos w=260u l=2u ng=26 ; 3.25 Iref, 13 times the master
xrns nss vss vss rppd w=2u l=0.8u ; 1/13 of xrnm with the heads

* Switch replica, one 6 um finger of eight, diode connected, so its VSD is its VSG (about the
* switch's own VSD) and the sink below it keeps its headroom
* The replica carries 2.375 Iref, the plateau current of one switch finger. The 40 ps LO edges
* and the gates' own slew take about 28 % off a switch's mean current, so the plateau sits that
* much above VIF / RL.
xrsrc vdd nrs vss rppd w=4u l=3.2u ; 225 ohm, the drain coil's 31 mV drop at the replica current
xmr nrg nrg nrs vdd sg13_lv_pmos w=6u l=0.5u ng=1 ; carries 3.25 Iref less the lift current, Ion/8 on the plateau

* Lift: 19.5 RL units carrying 5/8 Iref and the supply share, gives vbsw = VG_on + k VDD / 2 at tt
* Rlift is built from RL units, like Rref, so the lift follows Iref over temperature and the
* resistor corners. A single long rppd drifted 1.3 % against the short units from -40 to 105 C.
xrlift1 vbsw nrl1 vss rppd w=2u l=2.8u ; LIFT RATIO RESISTOR, 0.313 VDD at tt for the coupling ratio k = 0.634 that the quads show
xrlift2 nrl1 nrl2 vss rppd w=2u l=2.8u
xrlift3 nrl2 nrl3 vss rppd w=2u l=2.8u
xrlift4 nrl3 nrl4 vss rppd w=2u l=2.8u
xrlift5 nrl4 nrl5 vss rppd w=2u l=2.8u
xrlift6 nrl5 nrl6 vss rppd w=2u l=2.8u
xrlift7 nrl6 nrl7 vss rppd w=2u l=2.8u
xrlift8 nrl7 nrl8 vss rppd w=2u l=2.8u
xrlift9 nrl8 nrl9 vss rppd w=2u l=2.8u
xrlift10 nrl9 nrl10 vss rppd w=2u l=2.8u
xrlift11 nrl10 nrl11 vss rppd w=2u l=2.8u
xrlift12 nrl11 nrl12 vss rppd w=2u l=2.8u
xrlift13 nrl12 nrl13 vss rppd w=2u l=2.8u
xrlift14 nrl13 nrl14 vss rppd w=2u l=2.8u
xrlift15 nrl14 nrl15 vss rppd w=2u l=2.8u
xrlift16 nrl15 nrl16 vss rppd w=2u l=2.8u
xrlift17 nrl16 nrl17 vss rppd w=2u l=2.8u
xrlift18 nrl17 nrl18 vss rppd w=2u l=2.8u
xrlift19 nrl18 nrl19 vss rppd w=2u l=2.8u
xrlift20 nrl19 nrg vss rppd w=2u l=2.8u ; xrlift20 across xrlift21 is half a unit, which puts the settled VIF 5 mV or more over its floor at ss_hot
xrlift21 nrl19 nrg vss rppd w=2u l=2.8u
xcsw vbsw vss cap_cmim w=40u l=40u ; 2.4 pF

* Supply share of the lift, (VDD - VSG) / xry, 2/8 Iref at tt
* VIF rises faster than the supply, and faster with fast PMOS, than the replica alone gives. This share
* grows with VDD - VSG, so the lift grows with the supply and at the fast corners and takes the switch
* current back down there. Its current comes out of the replica's, and the lift mirror's cut from 7/8
* to 5/8 Iref returns it at tt, so the replica keeps 19/8 Iref there.
xmpy ny ny vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xry ny vss vss rppd w=1u l=188u ; 49 kohm, 14 uA at tt
xmpz vbsw ny vdd vdd sg13_lv_pmos w=10u l=1u ng=1

.ends bias
