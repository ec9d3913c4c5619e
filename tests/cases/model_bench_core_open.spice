.subckt kq_core_open VCC GND INP INN OUTP OUTN IB1 IB2 ITAIL EH FH N1P N1N N2P N2N E F C D
xadder VCC GND INP INN C D E F TADD kq_adder
xbiquad VCC GND EH FH N1P N1N N2P N2N T1A T1B T2 T3A T3B TCM TF kq_biquad
xgain VCC GND N1P N1N C D OUTP OUTN ITAIL VCAS kq_gain

* 2C1
xca1 N1P N1N cap_cmim w=31.6u
+ l=31.6u
xcb1 N2P N2N cap_cmim w=31.6u l=31.6u
.ends kq_core_open
