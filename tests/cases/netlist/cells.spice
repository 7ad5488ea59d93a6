* extracted core, as a signoff run folder holds it
.subckt core in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.39p pd=2.39u
+ as=0.39p ps=2.39u w=2u l=0.13u
X1 out in vdd vdd sg13_lv_pmos w=6u l=0.5u
X2 in vdd vss rppd l=19.2u w=1u b=0
Cw0 in out 1.9e-15
Rfloat0 net_1_2 0 1e15
.ends
.subckt other a b
X9 a b rppd l=1u w=1u
.ends
