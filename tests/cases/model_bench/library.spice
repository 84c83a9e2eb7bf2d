* library with one cell that the netlist also defines
.subckt inv Y A
R1 Y A 1k
.ends
.subckt buf X A
R1 X A 2k
.ends
