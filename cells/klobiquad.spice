* klobiquad top level: filter core, bias and Q trim DAC

.include kq_core.spice
.include kq_bias.spice
.include kq_dac.spice

.subckt klobiquad VCC GND INP INN OUTP OUTN RANGE QTRIM0 QTRIM1 QTRIM2 QTRIM3 QTRIM4 QTRIM5
xcore VCC GND INP INN OUTP OUTN IB1 IB2 ITAIL kq_core
xbias VCC GND RANGE IB1 IB2 IB3 kq_bias
xdac VCC GND IB3 ITAIL QTRIM0 QTRIM1 QTRIM2 QTRIM3 QTRIM4 QTRIM5 kq_dac

xwib1 IB1 GND cparasitic c=20f
xwib2 IB2 GND cparasitic c=20f
xwib3 IB3 GND cparasitic c=20f
.ends klobiquad
