* test deck for the subcircuit reader
.include cells.spice
vdd vdd 0 1.2
xdut in out vdd 0 core
.end
