* kq_core as an extraction writes it: devices, then wire capacitances
.subckt kq_core VCC GND INP INN OUTP OUTN IB1 IB2 ITAIL
X0 n1p n1n cap_cmim l=31.6u w=31.6u
X1 n2p GND cap_cmim l=31.6u w=31.6u
Cw0 n1p n1n 100f
Cw1 N1N N1P 0.05p
Cw2 GND n1p 4e-14
Cw3 n1n VCC 20f
Cw4 n1p n2n 4e-14
Cw5 n2p n2n 1e-13
Cw6 GND c 3.7e-14
.ends kq_core
