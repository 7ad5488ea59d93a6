* quadrature LO divider

* CML latch, tracks while ck is high
.subckt lo_latch dp dn qp qn ck ckb vtail vdd vss
* 1.14 kohm loads, 0.38 to 0.56 V of swing from 0.55 to 0.75 mA, with 35 fF a node settling
* within half an LO2 period at ss_hot
xrlp vdd qp vss rppd w=1u l=4.4u
xrln vdd qn vss rppd w=1u l=4.4u
* track pair
xmdp qn dp ntrack vss sg13_lv_nmos w=8u l=0.13u ng=2
xmdn qp dn ntrack vss sg13_lv_nmos w=8u l=0.13u ng=2
* cross-coupled pair, gm R near 3 at ss_hot
xmlp qn qp nhold vss sg13_lv_nmos w=8u l=0.13u ng=2
xmln qp qn nhold vss sg13_lv_nmos w=8u l=0.13u ng=2
* clock pair, wide for a low overdrive, so that 0.36 V of clock steers the whole tail
xmct ntrack ck ntail vss sg13_lv_nmos w=16u l=0.13u ng=4
xmch nhold ckb ntail vss sg13_lv_nmos w=16u l=0.13u ng=4
* tail, 15 replicas
* A master tail 10 % off the slave's moves Q against I by about 1.7 degrees, so each tail carries
* 30 um2 of gate.
xmt ntail vtail vss vss sg13_lv_nmos w=30u l=1u ng=6
.ends lo_latch

* CML-to-CMOS converter and pin driver, one phase
.subckt lo_chain in n0 n1 out vbn vdd vss

* class-AB input stage
* An inverter self-biased at its trip point sits in weak inversion at ss_cold, where the two
* thresholds add up to the supply, and has no gain at the LO. The NMOS gate is held at a reference
* instead, for 150 uA, and the PMOS gate is self-biased from the output to carry the same.
xccn in gn cap_cmim w=6u l=6u
xccp in gp cap_cmim w=6u l=6u
xrbn vbn gn vss rppd w=0.5u l=38u
xrfp gp n0 vss rppd w=0.5u l=38u
xmp0 n0 gp vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1
xmn0 n0 gn vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* slicer
* The first stage's output level follows the PMOS threshold, so this stage is AC-coupled and
* self-biased and switches at its own trip point. 337 fF is about five times its gate.
xcc1 n0 g1 cap_cmim w=15u l=15u
xrf1 g1 n1 vss rppd w=0.5u l=19u
xmp1 n1 g1 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=3
xmn1 n1 g1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1

* taper of 2.5 to 3 into the pin
* A larger taper leaves the ss corners short of the rails at 2.6 GHz. The final PMOS is three
* times its NMOS for equal edges at tt. The middle stage's PMOS at 2.8 times its NMOS centres the
* duty cycle between ss_cold (49.3 %) and ff_hot (52.0 %).
xmp2 n2 n1 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7
xmn2 n2 n1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmp3 out n2 vdd vdd sg13_lv_pmos w=81u l=0.13u ng=15
xmn3 out n2 vss vss sg13_lv_nmos w=27u l=0.13u ng=5
.ends lo_chain

* complementary pair of chains
* The cross-coupled inverters at the slicers, half their size, pull the two sides towards
* complementary edges, which holds each pin near 50 % duty
.subckt lo_driver inp inn outp outn vbn vdd vss
xp inp n0p n1p outp vbn vdd vss lo_chain
xn inn n0n n1n outn vbn vdd vss lo_chain
xmpc n1n n1p vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1
xmnc n1n n1p vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmpd n1p n1n vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1
xmnd n1p n1n vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends lo_driver

.subckt lo_divider lo2p lo2n loip loin loqp loqn idiv vdd vss

* tail and clock bias
* The replica stacks one fifteenth of a tail under one fifteenth of a clock pair, so that the
* tails copy idiv at the latches' own tail voltage. Tails and clock gates share its DC level.
xmcr idiv idiv ncb vss sg13_lv_nmos w=2.1u l=0.13u ng=1
xmtr ncb idiv vss vss sg13_lv_nmos w=2u l=1u ng=1
* 2 ns filter on the tail gates, so that the bias settles within the divider's start
xrtf idiv vtail vss rppd w=0.5u l=38u
xctf vtail vss cap_cmim w=8u l=8u

* input stage reference, idiv turned round and three NMOS gates of 1 um at 50 uA a micron
xmnm nbp vtail vss vss sg13_lv_nmos w=2u l=1u ng=1
xmpd nbp nbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmpm vbn nbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmbn vbn vbn vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* LO2 coupling and clock bias
* MIMs of 24 um square (0.86 pF) pass 0.93 of LO2 to the clock gates, 0.74 V peak to peak
* differential from 0.2 V peak a side at fast transistors on 1.08 V and 105 C, which holds the
* division there from 4.4 GHz up. 12 um passed 0.78, and the latches slipped at 4.8 GHz there.
xcip lo2p ckp cap_cmim w=24u l=24u
xcin lo2n ckn cap_cmim w=24u l=24u
xrbp idiv ckp vss rppd w=0.5u l=19u
xrbn idiv ckn vss rppd w=0.5u l=19u

* master, then slave; I from the master, Q from the slave, half an LO2 period later
xmaster sn sp mp mn ckp ckn vtail vdd vss lo_latch
xslave mp mn sp sn ckn ckp vtail vdd vss lo_latch

* drivers, four inversions from each latch output
xdi mp mn loip loin vbn vdd vss lo_driver
xdq sp sn loqp loqn vbn vdd vss lo_driver

.ends lo_divider
