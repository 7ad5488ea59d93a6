* IF common-mode loop

.subckt if_loop ifip ifin ifqp ifqn vsense vamp vbsw vpcore vdd vss

* IF sense
* 24 kohm each against the 400 ohm loads costs 0.14 dB of gain. The four meet at vsense, whose
* mean is the quads' common mode.
xrsip ifip vsense vss rppd w=1u l=93u
xrsin ifin vsense vss rppd w=1u l=93u
xrsqp ifqp vsense vss rppd w=1u l=93u
xrsqn ifqn vsense vss rppd w=1u l=93u

* target, 7/24 of VDD
* The ratio centres the target in the 0.31 to 0.39 V window at both supply ends (0.315 V at 1.08 V,
* 0.385 V at 1.32 V). Equal 10 kohm units track over the resistor corners and temperature.
xrt1 vdd nt1 vss rppd w=1u l=38.5u
xrt2 nt1 nt2 vss rppd w=1u l=38.5u
xrt3 nt2 nt3 vss rppd w=1u l=38.5u
xrt4 nt3 nt4 vss rppd w=1u l=38.5u
xrt5 nt4 nt5 vss rppd w=1u l=38.5u
xrt6 nt5 nt6 vss rppd w=1u l=38.5u
xrt7 nt6 nt7 vss rppd w=1u l=38.5u
xrt8 nt7 nt8 vss rppd w=1u l=38.5u
xrt9 nt8 nt9 vss rppd w=1u l=38.5u
xrt10 nt9 nt10 vss rppd w=1u l=38.5u
xrt11 nt10 nt11 vss rppd w=1u l=38.5u
xrt12 nt11 nt12 vss rppd w=1u l=38.5u
xrt13 nt12 nt13 vss rppd w=1u l=38.5u
xrt14 nt13 nt14 vss rppd w=1u l=38.5u
xrt15 nt14 nt15 vss rppd w=1u l=38.5u
xrt16 nt15 nt16 vss rppd w=1u l=38.5u
xrt17 nt16 vtgt vss rppd w=1u l=38.5u
xrb1 vtgt nb1 vss rppd w=1u l=38.5u
xrb2 nb1 nb2 vss rppd w=1u l=38.5u
xrb3 nb2 nb3 vss rppd w=1u l=38.5u
xrb4 nb3 nb4 vss rppd w=1u l=38.5u
xrb5 nb4 nb5 vss rppd w=1u l=38.5u
xrb6 nb5 nb6 vss rppd w=1u l=38.5u
xrb7 nb6 vss vss rppd w=1u l=38.5u
xct vtgt vss cap_cmim w=40u l=40u

* input pair, PMOS for the 0.31 V input level
* Each side has its own 30 uA tail, three core units, and 5 kohm between the sources cuts the
* pair's gm to a third. The output current then reaches the whole 60 uA for a 0.2 V error, so
* vbsw slews the 0.3 V that the LO's start asks for in about 30 ns.
xmta sa vpcore vdd vdd sg13_lv_pmos w=30u l=1u ng=3
xmtb sb vpcore vdd vdd sg13_lv_pmos w=30u l=1u ng=3
xrdeg sa sb vss rppd w=1u l=9.6u
xmia da vamp sa vdd sg13_lv_pmos w=40u l=1u ng=4 ; 40 um2 for a 0.5 mV pair offset
xmib db vtgt sb vdd sg13_lv_pmos w=40u l=1u ng=4

* current mirrors to the output, 1:1
* 0.2 V of overdrive keeps the mirror diodes under the input pair's drain limit at ss_cold and
* their gm low against the degenerated pair, so their mismatch adds little offset.
xmna da da vss vss sg13_lv_nmos w=10u l=2u ng=2
xmno nso da vss vss sg13_lv_nmos w=10u l=2u ng=2
xmnoc vbsw ncg nso vss sg13_lv_nmos w=10u l=2u ng=2

* sink cascode bias
* Two stacked diodes at the mirrors' own current density hold both NMOS mirror outputs at their
* diodes' VDS. Uncascoded, the larger VDS at vbsw and at pd gave the loop up to 7 mV of offset.
xmpcb ncg vpcore vdd vdd sg13_lv_pmos w=30u l=1u ng=3
xmncb ncg ncg ncm vss sg13_lv_nmos w=10u l=2u ng=2
xmncm ncm ncm vss vss sg13_lv_nmos w=10u l=2u ng=2
xmnb db db vss vss sg13_lv_nmos w=10u l=2u ng=2
xmnc nsc db vss vss sg13_lv_nmos w=10u l=2u ng=2
xmncc pd ncg nsc vss sg13_lv_nmos w=10u l=2u ng=2
xmpd pd pd vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xmpo vbsw pd vdd vdd sg13_lv_pmos w=20u l=2u ng=2

.ends if_loop
