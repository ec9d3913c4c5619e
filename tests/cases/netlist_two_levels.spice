* two-level netlist with three npn13G2 and an include
.include netlist_leaf.spice

.subckt pair VCC GND A B TAIL
xqa VCC A TAIL GND npn13G2 Nx=10
xqb OUT B TAIL GND npn13G2 Nx=10
xleaf OUT GND leaf
.ends pair

.subckt klobiquad VCC GND INP INN OUTP OUTN RANGE QTRIM0 QTRIM1 QTRIM2 QTRIM3 QTRIM4 QTRIM5
xpair VCC GND INP INN T pair
xr VCC T GND rsil w=1u
+ l=10u
.ends klobiquad
