* Bias cell

.subckt bias vdd vss ilna vbrf vbrep vpbuf vpg idiv ifilt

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

* LO divider tail current
xmpdiv idiv vpg vdd vdd sg13_lv_pmos w=50u l=1u ng=5 ; 5 units, 50 uA, fifteen times in each latch tail

* Channel filter bias current
xmpfilt ifilt vpg vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ; one unit, 10 uA into the filter's sink diode

* RF pair gate bias
* The replica's drain is held 0.15 to 0.4 V under vdd, near the pair's drains, because at
* L = 0.13 um the current rises by about a third per volt of VDS. xmpcg passes whatever the replica
* does not take into vbrf, where xmnbs sinks one unit, so the replica carries the other 13 units and
* the loop sets vbrf. xmpcg's gate sits one VSG of xmpgd and the drop across xrgp under vdd.
* xmprf's gate is filtered to keep the core's noise, 13 units of it, off the pair's gates at the
* 2 MHz IF, where it added 0.16 dB to the noise figure at tt. The replica's gate is the pin vbrep,
* which the receiver joins to vbrf and the loop testbench drives through its injection source.
xrfg vpg rfgate vss rppd w=0.5u l=190u ; 100 kohm
xcfg vdd rfgate cap_cmim w=40u l=40u ; 2.4 pF, 0.7 MHz corner
xmprf rfdrain rfgate vdd vdd sg13_lv_pmos w=140u l=1u ng=14 ; 13 units for the replica, one for xmpcg
xmnrf rfdrain vbrep rfsource vss sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1 ; one of the pair's 36 fingers of 4 um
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

.ends bias
