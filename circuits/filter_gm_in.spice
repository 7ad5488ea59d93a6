* channel filter input transconductor

* input transconductor, 0.17 mS
* It takes the front end's level at its own P1dB (0.36 V differential peak) on 0.1 mA a side.
* Fixed PMOS loads return 9 of its 10 units, so that the node's common-mode loop carries only the
* rest.
.subckt filter_gm_in inp inn outp outn vbn vbp vdd vss
* input pair, 2 um long for output resistance at 0.35 V of VDS
xm1 outn inp sa vss sg13_lv_nmos w=20u l=2u ng=1
xm2 outp inn sb vss sg13_lv_nmos w=20u l=2u ng=1
* degeneration
xr1 sa mid vss rppd w=2u l=12u
xr2 mid sb vss rppd w=2u l=12u
* sinks, 10 units
xms1 sa vbn vss vss sg13_lv_nmos w=40u l=2u ng=20
xms2 sb vbn vss vss sg13_lv_nmos w=40u l=2u ng=20
* fixed loads, 9 units
xmlp outp vbp vdd vdd sg13_lv_pmos w=36u l=2u ng=18
xmln outn vbp vdd vdd sg13_lv_pmos w=36u l=2u ng=18
.ends filter_gm_in
