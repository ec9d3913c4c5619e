* small core for the layout script's netlist reader
.subckt pair VCC GND A B OUT TAIL
xqa OUT A TAIL GND npn13G2 Nx=10 selft=0
xqb VCC B TAIL GND npn13G2 Nx=10
+ selft=0
.ends pair

.subckt kq_core VCC GND INP INN OUTP OUTN IB1 IB2 ITAIL
xpair VCC GND INP INN OUTP T pair
xmt T IB2 GND GND sg13_hv_nmos w=24u l=4u ng=2 ad=9.6p as=9.6p pd=50u ps=50u ; tail
xc OUTP OUTN cap_cmim w=31.6u l=31.6u
.ends kq_core
