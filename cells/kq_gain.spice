* klobiquad gain stage with rsil loads, npn cascodes and output followers

.subckt kq_gain VCC GND N1P N1N C D OUTP OUTN TAIL VCAS
* pair, two Nx=10 per side
xq11a XD N1P TAIL GND npn13G2 Nx=10 selft=0 ; 52 uA each at code 32, RE/re 0.55 % (npn13g2_nx10.csv row 69)
xq11b XD N1P TAIL GND npn13G2 Nx=10 selft=0 ; second half of T11
xq12a XC N1N TAIL GND npn13G2 Nx=10 selft=0 ; mirror of T11
xq12b XC N1N TAIL GND npn13G2 Nx=10 selft=0 ; mirror of T11

* cascodes keep the pair's VCE near 0.5 V and every VCE under 1.4 V
xq13 D VCAS XD GND npn13G2 Nx=10 selft=0 ; VCE 0.87 V at tt
xq14 C VCAS XC GND npn13G2 Nx=10 selft=0 ; mirror of xq13

* loads RC, 6 units of the 26-unit rsil PTAT resistor, A_G = I3 RC / VT
xrc1a VCC RC1A GND rsil w=1u l=10u ; unit 77.6 ohm
xrc1b RC1A RC1B GND rsil w=1u l=10u
xrc1c RC1B RC1C GND rsil w=1u l=10u
xrc1d RC1C RC1D GND rsil w=1u l=10u
xrc1e RC1D RC1E GND rsil w=1u l=10u
xrc1f RC1E C GND rsil w=1u l=10u
xrc2a VCC RC2A GND rsil w=1u l=10u
xrc2b RC2A RC2B GND rsil w=1u l=10u
xrc2c RC2B RC2C GND rsil w=1u l=10u
xrc2d RC2C RC2D GND rsil w=1u l=10u
xrc2e RC2D RC2E GND rsil w=1u l=10u
xrc2f RC2E D GND rsil w=1u l=10u

* output followers, Nx=1 so that the output common mode stays under VCC - 0.73 V when hot
xq15 VCC C OUTP GND npn13G2 Nx=1 selft=0 ; 50 uA, VBE 0.770 V (npn13g2_nx1.csv row 69) against 0.708 V at Nx=10
xq16 VCC D OUTN GND npn13G2 Nx=1 selft=0 ; mirror of xq15
.ends kq_gain
