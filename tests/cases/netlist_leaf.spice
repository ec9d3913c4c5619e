* leaf with one npn13G2 whose emitter is ground
.subckt leaf C GND
xq C C GND GND npn13G2 Nx=1 ; diode
.ends leaf
