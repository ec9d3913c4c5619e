# Core layout: failures met and their fixes

Each failure below was met while bringing layout/kq_core.py to a clean `signoff run signoff/kq_core.toml` on the working tree of 2026-12-24. The messages are quoted from that run's checks on the drawn layout.

## PCell texts left out

The first script copied only the polygons of each PCell. The kit's DRC deck then gave 908 CntB.h1 errors ('Min. Metal1 enclosure of ContBar is 0.05 um') and 302 nSDB.e errors ('Min. nSD:block space to Cont') inside every npn13G2, although the same PCell written by KLayout itself is clean. With the PCells' texts copied as well, both sets of errors went away, so the deck relies on them to recognise the device. The script now keeps every text of a PCell on its own layer.

## Vias off the 5 nm grid

Via2 came out 0.185 um wide in four places (V2.a). The pin heights were fractions of a grid step, and each via corner was snapped on its own. Placements and pin centres are now snapped first, so that a via drawn about them keeps its 0.19 um.

## Substrate ties on a net of their own

LVS reported 'untied_substrate (22 npn13g2 substrate, 16 sg13_hv_nmos body)' although every row had a tie strip. The strips were wired to a net named gnd, while the flattened netlist kept the top ports' own case (GND), so the ties got a track of their own that reached no port. Every net name is now lower case inside the script, and only the port labels are written in capitals.

## Riser congestion with one channel

With a single routing channel between the capacitors and the transistors, every riser of the upper rows crossed every lower row, and the script stopped with messages such as 'no free riser for xgain.xq11a (ITAIL) between x -21.40 and -3.55'. A channel now lies between each pair of rows, so a riser crosses only its own row, and a net's tracks in several channels are joined by a vertical trunk, placed within the net's own span where a column is free and beside the rows otherwise. A narrow device still needs room for three risers, so the source bar and gate strap of each MOS run on 2 um past the device, and the collector and base strips of each npn13G2 run on to its edge.

## N-well ties at one end only

After the node-2 loads were drawn in parts of 12 fingers, DRC gave 'LU.a: Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie = 20.00' four times. Every pmosHV now has an n-well tie at both ends inside one well.

## Estimated wire loads in the schematic

LVS refused the schematic while it still held the estimated wire loads ('the schematic holds ideal elements, which can't be drawn: xwn1p, xwn1n, xwn2p, xwn2n, xwe and 4 more'). The extraction replaces them, so they were taken out of cells/kq_core.spice once the layout passed.

## Specification check without a bench

With the area as its only row, the configuration's spec check ended in 'error run: no binding row is measured by a bench'. A second row takes the supply power of the power bench on the extracted core at tt. At slow_cold the operating point of that deck failed on the extracted core ('Transient op failed, timestep too small'), and the row is held at tt, as the specification sets power there alone. Until the configuration carried the main configuration's options (gear integration, reltol 1e-4, rshunt 1e12) the deck failed the same way at tt.

## Rows closer than the tie strips hold them

With the tie strips between row pairs removed (the planted fault), the rows moved together and DRC found TGO.e (ThickGateOx space 0.86 um) and EXTB.c (EXTBlock space to pSD 0.31 um) besides LU.b. The strips therefore also keep these spacings, and a row pair placed without a strip between needs its own gap.

## Core over its area row

The first placement of the split doublets (five rows of 20 Nx = 2 units, the gain quad in two rows, the tail sinks in three) measured 272.2 x 597.4 um, 162,612 um², over the 160,000 um² of the row core_area. The cascode bias resistor and the adder tail had a row of their own, 35 um wide. They now sit at the ends of the row of IB1 sinks and common-mode devices, which saved one row, and the core measures 272.2 x 581.5 um.

## Tail rows evenly spaced, and the planted fault

The tail sinks lie in three rows, of which the first two are a channel apart and the last two a tap strip apart, so the script adds space round that strip to give the rows one pitch. The first version stopped when the gap it had to pad held no tap strip, and with the planted fault (tie strips left out) `make layout` failed with 'tail rows 16 and 17 are 9.60 um too close', so sign-off counted the fault as not caught. The space is now added between the rows where there is no strip, and the fault builds and fails DRC on LU.b (35 places), pSD.a (16), EXTB.c (10) and TGO.e (5).

## Eleventh area-1 unit in a row of its own

With eleven area-1 and twenty-two area-4 units a half, the eleventh unit and two area-4 units of every half were first drawn as a sixth doublet row (414). The core grew to 272.2 x 595.4 um, and `signoff run signoff/kq_core.toml` failed the row core_area at 162,054 um² against 160,000. The groups now sit at the ends of the two g2 rows, which are shorter than the doublet rows, and the core is 159,590 um².
