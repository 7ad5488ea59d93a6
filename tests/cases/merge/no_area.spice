* small core with a finger that lost its drain area
.subckt core in out vdd vss
X0 out g in vdd sg13_lv_pmos pd=12.38u as=4.08p ps=24.68u w=12u l=0.5u pre_layout=0
.ends core
