* small core, extracted by Magic
.subckt core in out a vdd vss
X0 out g in vdd sg13_lv_pmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=0.5u pre_layout=0
X1 in g out vdd sg13_lv_pmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=0.5u pre_layout=0
X2 out g in vdd sg13_lv_pmos ad=4.08p pd=24.68u as=2.28p ps=12.38u w=12u l=0.5u pre_layout=0
X3 out g a vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.5u pre_layout=0
X4 out g in vdd sg13_lv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=1u pre_layout=0
X5 a g3 vss vss sg13_lv_nmos ad=0.78p pd=4.39u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0 rfmode=1
X6 vss g3 a vss sg13_lv_nmos ad=1.4p pd=8.7u as=0.78p ps=4.39u w=4u l=0.13u pre_layout=0 rfmode=1
X7 in g cap_cmim l=14.4u w=14.4u
X8 in g cap_cmim l=14.4u w=14.4u
X9 g vdd vss rppd l=19.2u w=1u b=0
Cw0 in out 2.4e-15
Cw1 g vss 8.6e-15
Rfloat0 net_1_2 0 1e15
.ends core
