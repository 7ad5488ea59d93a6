* channel filter transconductors

* tuned transconductor, k units of 25 uS at 10 uA a side
* A rise of inp over inn drives current into outp. The outputs carry only the sinks' current, so
* the node's common-mode feedback supplies it from the PMOS loads. Every device is built of
* half-unit fingers, and k may be a multiple of 0.5, because in weak inversion a 20 um finger
* carried 1.5 times the current of five 4 um ones at the same gate voltage.
.subckt filter_gm inp inn outp outn vtune vbn vcas vss k=1
* input pair, weak inversion, 1 um long, which keeps its gate charge from adding phase lag at 2 MHz
xm1 dn inp sa vss sg13_lv_nmos w={8u*k} l=1u ng={2*k}
xm2 dp inn sb vss sg13_lv_nmos w={8u*k} l=1u ng={2*k}
* cascodes
* Without them the cells' output conductance, about 2 % of their Gm a unit, damped the ladder's
* lossless nodes and took 6 dB off the rejection at 1 MHz.
xc1 outn vcas dn vss sg13_lv_nmos w={8u*k} l=1u ng={2*k}
xc2 outp vcas dp vss sg13_lv_nmos w={8u*k} l=1u ng={2*k}
* degeneration, 42 kohm a unit, about 0.4 V differential of linear range at 10 uA
xr1 sa mid vss rppd w={1u*k} l=80u
xr2 mid sb vss rppd w={1u*k} l=80u
* tuning, a triode NMOS across the degeneration
* The loop holds vtune between 0.67 V (ss_cold) and 0.9 V (ss_hot). At ss_hot on 1.08 V the unit
* reaches 30 uS at 1.0 V, 10 % above the 27.5 uS that the slow capacitors ask for. Every cell uses
* the same 1.5 um fingers, because the triode's conduction at this overdrive falls steeply in
* narrower ones.
xmt sa vtune sb vss sg13_lv_nmos w={4u*k} l=8u ng={2*k}
* sinks, copies of the filter's 10 uA diode
xms1 sa vbn vss vss sg13_lv_nmos w={4u*k} l=2u ng={2*k}
xms2 sb vbn vss vss sg13_lv_nmos w={4u*k} l=2u ng={2*k}
.ends filter_gm
