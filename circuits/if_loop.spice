* IF common-mode loop

.subckt if_loop ifip ifin ifqp ifqn vsense vamp vbsw vpcore vdd vss

* IF sense
* 24 kohm each against the 400 ohm loads costs 0.14 dB of gain. The four meet at vsense, whose
* mean is the quads' common mode.
xrsip ifip vsense vss rppd w=1u l=93u
xrsin ifin vsense vss rppd w=1u l=93u
xrsqp ifqp vsense vss rppd w=1u l=93u
xrsqn ifqn vsense vss rppd w=1u l=93u

* target, 7/24.06 of VDD
* Equal 10 kohm units track over the resistor corners and temperature. The ratio puts the target
* 4 mV over the 0.31 V floor at 1.08 V and 6 mV under the 0.39 V ceiling at 1.32 V, because the
* loop's own offset and the I and Q nodes' spread lift the highest IF node 1 to 3 mV over it.
xrt0 vdd nt0 vss rppd w=1u l=2.2u ; 635 ohm, 0.06 unit
xrt1 nt0 nt1 vss rppd w=1u l=38.5u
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
* 60 uA of tail, six core units, gives vbsw the 50 uA or more that it needs to slew the 0.15 to
* 0.2 V step that the LO's start asks for. Wide devices near weak inversion give the pair a high gm
* against the mirrors', so their mismatch adds little offset.
xmt ntail vpcore vdd vdd sg13_lv_pmos w=60u l=1u ng=6
xmia da vamp ntail vdd sg13_lv_pmos w=80u l=0.5u ng=8
xmib db vtgt ntail vdd sg13_lv_pmos w=80u l=0.5u ng=8

* current mirrors to the output, 1:1
* 2.5 kohm of source degeneration lowers each NMOS mirror's gm against the pair's, so its mismatch
* adds little offset, and raises its output resistance, so that the output's VDS, which follows vbsw,
* costs little. More would leave the input pair's drain too little room at 60 uA and 1.08 V.
xmna da da nra vss sg13_lv_nmos w=20u l=1u ng=2
xrna nra vss vss rppd w=2u l=19u
xmno vbsw da nro vss sg13_lv_nmos w=20u l=1u ng=2
xrno nro vss vss rppd w=2u l=19u
xmnb db db nrb vss sg13_lv_nmos w=20u l=1u ng=2
xrnb nrb vss vss rppd w=2u l=19u
xmnc pd db nrc vss sg13_lv_nmos w=20u l=1u ng=2
xrnc nrc vss vss rppd w=2u l=19u
xmpd pd pd vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xmpo vbsw pd vdd vdd sg13_lv_pmos w=20u l=2u ng=2

* dominant pole, with a zero near 25 MHz for phase at the crossover
xcl ncl vss cap_cmim w=51.6u l=51.6u
xrz vbsw ncl vss rppd w=2u l=12.3u

.ends if_loop
