* complex channel filter

* bias lines
* ifilt takes 10 uA from the bias cell's constant-gm core into the sinks' diode. vcm, the integrator
* nodes' mean, sits at 0.58 VDD, which with the loops' offset leaves the PMOS loads and the NMOS
* sinks both saturated at 1.08 V.
.subckt filter_bias ifilt vbp vcm vcas vdd vss
xmbn ifilt ifilt vss vss sg13_lv_nmos w=4u l=2u ng=2
xmbc vbp ifilt vss vss sg13_lv_nmos w=4u l=2u ng=2
xmbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xrct vdd vcm vss rppd w=0.5u l=81u
xrcb vcm vss vss rppd w=0.5u l=112u
xccm vcm vss cap_cmim w=36u l=36u
xrat vdd vcas vss rppd w=0.5u l=46u
xrab vcas vss vss rppd w=0.5u l=146u
xcca vcas vss cap_cmim w=36u l=36u
.ends filter_bias

* one path of the complex filter, a fifth-order Butterworth leapfrog ladder with its shift cells
* Nodes a1 to a5 hold the path's states and b1 to b5 the other path's. Each node's capacitance is
* set by its shift cell, which must equal 2 MHz times 2 pi C, so the ladder's g values are met
* within 1.1 %. The ladder levels are 100 uS at node 1 and 25 uS at nodes 2 to 5, which takes the
* gain of 12 dB in the first node and keeps the shift cells of the later nodes small.
.subckt filter_ladder inp inn a1p a1n a2p a2n a3p a3n a4p a4n a5p a5n b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n
+ vtune vbn vbp vcm vcas vdd vss

* node 1, 19.9 pF in all
xin inp inn a1p a1n vbn vbp vdd vss filter_gm_in
xt1 a1p a1n a1n a1p vtune vbn vcas vss filter_gm k=2.5
xf12 a2p a2n a1n a1p vtune vbn vcas vss filter_gm k=1
xs1 b1p b1n a1p a1n vtune vbn vcas vss filter_gm k=10
xl1 a1p a1n vcm vbn vdd vss filter_cmfb k=14.5 kc=3
xc1 a1p a1n cap_cmim w=90.6u l=90.6u

* node 2, 12.9 pF
xf21 a1p a1n a2p a2n vtune vbn vcas vss filter_gm k=4
xf23 a3p a3n a2n a2p vtune vbn vcas vss filter_gm k=1
xs2 b2p b2n a2p a2n vtune vbn vcas vss filter_gm k=6.5
xl2 a2p a2n vcm vbn vdd vss filter_cmfb k=11.5 kc=3
xc2 a2p a2n cap_cmim w=68.1u l=68.1u

* node 3, 15.9 pF
xf32 a2p a2n a3p a3n vtune vbn vcas vss filter_gm k=1
xf34 a4p a4n a3n a3p vtune vbn vcas vss filter_gm k=1
xs3 b3p b3n a3p a3n vtune vbn vcas vss filter_gm k=8
xl3 a3p a3n vcm vbn vdd vss filter_cmfb k=10 kc=2.5
xc3 a3p a3n cap_cmim w=84.5u l=84.5u

* node 4, 12.9 pF
xf43 a3p a3n a4p a4n vtune vbn vcas vss filter_gm k=1
xf45 a5p a5n a4n a4p vtune vbn vcas vss filter_gm k=1
xs4 b4p b4n a4p a4n vtune vbn vcas vss filter_gm k=6.5
xl4 a4p a4n vcm vbn vdd vss filter_cmfb k=8.5 kc=2
xc4 a4p a4n cap_cmim w=75.2u l=75.2u

* node 5, the output, 5.0 pF with the 1 pF loads
xf54 a4p a4n a5p a5n vtune vbn vcas vss filter_gm k=1
xt5 a5p a5n a5n a5p vtune vbn vcas vss filter_gm k=1
xs5 b5p b5n a5p a5n vtune vbn vcas vss filter_gm k=2.5
xl5 a5p a5n vcm vbn vdd vss filter_cmfb k=4.5 kc=1
xc5 a5p a5n cap_cmim w=37.7u l=37.7u
.ends filter_ladder

* filter with its tuning pin, for the held-tuning testbenches
* The Q path takes the I states inverted, so that both paths are the same ladder and IFQ leading
* IFI falls in the pass band.
.subckt channel_filter_core ifip ifin ifqp ifqn oip oin oqp oqn vtune vcm vcas ifilt vdd vss
xbias ifilt vbp vcm vcas vdd vss filter_bias
xi ifip ifin i1p i1n i2p i2n i3p i3n i4p i4n oip oin q1p q1n q2p q2n q3p q3n q4p q4n oqp oqn
+ vtune ifilt vbp vcm vcas vdd vss filter_ladder
xq ifqp ifqn q1p q1n q2p q2n q3p q3n q4p q4n oqp oqn i1n i1p i2n i2p i3n i3p i4n i4p oin oip
+ vtune ifilt vbp vcm vcas vdd vss filter_ladder
.ends channel_filter_core

* filter as placed, tuned from the radio's 16 MHz reference
.subckt channel_filter ifip ifin ifqp ifqn oip oin oqp oqn refclk ifilt vdd vss
xcore ifip ifin ifqp ifqn oip oin oqp oqn vtune vcm vcas ifilt vdd vss channel_filter_core
xtune refclk vtune ifilt vcm vcas vdd vss filter_tuning
.ends channel_filter
