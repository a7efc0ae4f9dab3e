* line model left out of the schematic
.subckt tfmsl A B GND
R1 A B 0.2
C1 A GND 10f
C2 B GND 10f
.ends
