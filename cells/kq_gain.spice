* klobiquad gain stage with rsil loads, npn cascodes and output followers

.subckt kq_gain VCC GND N1P N1N C D OUTP OUTN TAIL VCAS
* pair, six Nx=5 per side, drawn as a cross-coupled quad
xq11a XD N1P TAIL GND npn13G2 Nx=5 selft=0 ; 26 uA each at code 32, RE/re 0.55 % at the density of npn13g2_nx10.csv row 69
xq11b XD N1P TAIL GND npn13G2 Nx=5 selft=0
xq11c XD N1P TAIL GND npn13G2 Nx=5 selft=0
xq11d XD N1P TAIL GND npn13G2 Nx=5 selft=0
xq11e XD N1P TAIL GND npn13G2 Nx=5 selft=0
xq11f XD N1P TAIL GND npn13G2 Nx=5 selft=0
xq12a XC N1N TAIL GND npn13G2 Nx=5 selft=0 ; mirror of xq11a
xq12b XC N1N TAIL GND npn13G2 Nx=5 selft=0
xq12c XC N1N TAIL GND npn13G2 Nx=5 selft=0
xq12d XC N1N TAIL GND npn13G2 Nx=5 selft=0
xq12e XC N1N TAIL GND npn13G2 Nx=5 selft=0
xq12f XC N1N TAIL GND npn13G2 Nx=5 selft=0

* cascodes keep every VCE under 1.4 V, at the pair's density so that their VBE leaves the pair its VCE
xq13a D VCAS XD GND npn13G2 Nx=10 selft=0 ; VCE 0.68 V at tt
xq13b D VCAS XD GND npn13G2 Nx=10 selft=0
xq13c D VCAS XD GND npn13G2 Nx=10 selft=0
xq14a C VCAS XC GND npn13G2 Nx=10 selft=0 ; mirror of xq13a
xq14b C VCAS XC GND npn13G2 Nx=10 selft=0
xq14c C VCAS XC GND npn13G2 Nx=10 selft=0

* loads RC, 5 units of the 26-unit rsil PTAT resistor, A_G = I3 RC / VT
* RC is kept short and I3 large, because the stage's output noise power goes as RC at fixed A_G.
xrc1a VCC RC1A GND rsil w=1u l=10u ; unit 77.6 ohm
xrc1b RC1A RC1B GND rsil w=1u l=10u
xrc1c RC1B RC1C GND rsil w=1u l=10u
xrc1d RC1C RC1D GND rsil w=1u l=10u
xrc1e RC1D C GND rsil w=1u l=10u
xrc2a VCC RC2A GND rsil w=1u l=10u
xrc2b RC2A RC2B GND rsil w=1u l=10u
xrc2c RC2B RC2C GND rsil w=1u l=10u
xrc2d RC2C RC2D GND rsil w=1u l=10u
xrc2e RC2D D GND rsil w=1u l=10u

* output followers, Nx=1 so that the output common mode stays under VCC - 0.73 V when hot
xq15 VCC C OUTP GND npn13G2 Nx=1 selft=0 ; 40 uA, VBE 0.764 V (npn13g2_nx1.csv row 68) against 0.702 V at Nx=10
xq16 VCC D OUTN GND npn13G2 Nx=1 selft=0 ; mirror of xq15
.ends kq_gain
