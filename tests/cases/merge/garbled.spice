* small core with a line that is no device
.subckt core in out vdd vss
X0 out g in vdd sg13_lv_pmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=0.5u pre_layout=0
Q1 out g in npn13G2
.ends core
