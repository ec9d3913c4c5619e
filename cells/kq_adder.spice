* klobiquad adder: input pair and followers summing the input into the loop

.subckt kq_adder VCC GND INP INN C D E F TAIL
* input pair; base INN on the E side gives E-F = C-D + INP-INN
xq1 E INN TAIL GND npn13G2 Nx=10 selft=0 ; 50 uA, RE/re 0.55 % (npn13g2_nx10.csv row 69), same device as xq3 so their RE cancels
xq2 F INP TAIL GND npn13G2 Nx=10 selft=0 ; mirror of xq1

* followers loaded by the pair collectors
xq3 VCC C E GND npn13G2 Nx=10 selft=0 ; VBE difference of xq3/xq4 undoes the pair's tanh
xq4 VCC D F GND npn13G2 Nx=10 selft=0 ; mirror of xq3
.ends kq_adder
