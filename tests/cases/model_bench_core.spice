* core of the open-core tests

.include kq_adder.spice

.subckt kq_core VCC GND INP INN OUTP OUTN IB1 IB2 ITAIL
xadder VCC GND INP INN C D E F TADD kq_adder
xbiquad VCC GND E F N1P N1N N2P N2N T1A T1B T2 T3A T3B TCM TF kq_biquad ; inputs from the adder
xgain VCC GND N1P N1N C D OUTP OUTN ITAIL VCAS kq_gain

* 2C1
xca1 N1P N1N cap_cmim w=31.6u
+ l=31.6u
xcb1 N2P N2N cap_cmim w=31.6u l=31.6u
.ends kq_core
