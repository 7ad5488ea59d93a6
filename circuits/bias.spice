* Bias cell

.subckt bias vdd vss ilna vbrf vpbuf vpg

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
xmprf vbrf vpg vdd vdd sg13_lv_pmos w=90u l=1u ng=9 ; 9 units, 90 uA
xmnrf vbrf vbrf vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; one of the RF pair's 36 fingers
xcrf vbrf vss cap_cmim w=40u l=40u ; 2.4 pF against the gate resistors

* Follower current source gate line
xmnpb vpbuf vng vss vss sg13_lv_nmos w=80u l=1u ng=8 ; twice xmn1, 25 uA with its larger VDS
xmppb vpbuf vpbuf vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; unit of the follower sources, 1/10 of each
xcpb vdd vpbuf cap_cmim w=40u l=40u ; 2.4 pF, held to vdd like the gate it drives

.ends bias
