* channel filter node loads and common-mode feedback

* PMOS loads of one integrator node pair and the loop that holds their mean at vcm
* k is the node's load in 10 uA units, the sum of the sinks of every cell that drives the node, a
* multiple of 0.5 built of 5 uA fingers.
* vinjp and vinjn, 0 V in the filter, are the loop's injection point at the sense gates, where the
* node's impedance is far below the gates'.
.subckt filter_cmfb outp outn vcm vbn vdd vss k=1 kc=1
* loads, 10 uA a unit
xmlp outp vpd vdd vdd sg13_lv_pmos w={8u*k} l=2u ng={2*k}
xmln outn vpd vdd vdd sg13_lv_pmos w={8u*k} l=2u ng={2*k}
vinjp outp gp 0
vinjn outn gn 0
* sense pair, degenerated so that the node's differential swing moves its mean reading little
xma1 vdd gp sa1 vss sg13_lv_nmos w={2u*kc} l=1u
xma2 vdd gn sa2 vss sg13_lv_nmos w={2u*kc} l=1u
xmb1 vpd vcm sb1 vss sg13_lv_nmos w={2u*kc} l=1u
xmb2 vpd vcm sb2 vss sg13_lv_nmos w={2u*kc} l=1u
xra1 sa1 tail vss rppd w=0.5u l={20u/kc}
xra2 sa2 tail vss rppd w=0.5u l={20u/kc}
xrb1 sb1 tail vss rppd w=0.5u l={20u/kc}
xrb2 sb2 tail vss rppd w=0.5u l={20u/kc}
xmt tail vbn vss vss sg13_lv_nmos w={8u*kc} l=2u ng={4*kc}
* reference side through the loads' diode
xmd vpd vpd vdd vdd sg13_lv_pmos w={8u*kc} l=2u ng={2*kc}

* common-mode capacitance, 1 pF a unit
* The floating integrating capacitor holds no common mode, so these make the node's mean the
* loop's dominant pole.
xccp outp vss cap_cmim w={sqrt(k*667)*1u} l={sqrt(k*667)*1u}
xccn outn vss cap_cmim w={sqrt(k*667)*1u} l={sqrt(k*667)*1u}
.ends filter_cmfb
