* fold tanks

.subckt fold_tanks a b t vdd vss

* drain tanks
* 4.5 nH: Q x omega x L = 690 ohm, six times the two on switches' 110 ohm
xla vdd a vss coil l=4.5n
xlb vdd b vss coil l=4.5n
* tuning: MIM plus thin-oxide MOS, whose corners move against the MIM's
xcta a vss cap_cmim w=16.6u l=16.6u
xctb b vss cap_cmim w=16.6u l=16.6u
xmca vss a vss vss sg13_lv_nmos w=10u l=1u ng=2
xmcb vss b vss vss sg13_lv_nmos w=10u l=1u ng=2

* tail tank
* 4.5 nH, 690 ohm at RF, 41 mV of DC drop at 6 mA
xlt t vss vss coil l=4.5n
xctt t vss cap_cmim w=23.6u l=23.6u
.ends fold_tanks
