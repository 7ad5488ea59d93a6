* pad and ESD load

.subckt pad_esd pad vdd vss
xdvdd vdd pad vss diodevdd_2kv
xdvss vdd pad vss diodevss_2kv
* bond pad plate, making up the 150 fF with the diodes' 60 fF
xplate pad vss cparasitic c=90f
.ends pad_esd
