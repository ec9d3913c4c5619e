# Core layout: floor plan

The core (adder, biquad, gain stage, followers, C1, 2C1 and the tail sinks) is drawn by layout/kq_core.py from the kit's KLayout PCells, and `make layout` writes build/gds/kq_core.gds and the overview doc/figures/kq_core_layout.png. The script reads cells/kq_core.spice with the project's SPICE reader (measure/netlist.py), so the wiring always follows the schematic, and takes only the placement from its own table of instance names. It stops with a list of every instance that the table lacks and every entry that the netlist lacks.

The transistors and resistors sit in rows above the capacitor arrays. Each row is centred on the vertical axis, with the devices driven from EP, N1P and N2P on the left and their twins mirrored on the right, so that every matched device has its twin at the same distance from the axis. Two rows share each routing channel. Substrate tie strips run the full width under the lowest row, between one pair of rows and the next, and over the top of the stack, and every pmosHV has an n-well tie at both ends.

| Part | Arrangement |
|---|---|
| gain stage | six Nx = 5 devices a side as a cross-coupled quad over two rows, ABABAB over BABABA, the Nx = 1 followers at the ends of the lower row and a dummy beyond each end of both rows; cascodes in the row above |
| rsil loads | the ten units of both loads interleaved in one row under the gain stage, mirrored |
| adder | pair and followers in one row, mirrored, with end dummies |
| g1, g3 | five rows, each holding in every doublet half two Nx = 1 area-1 units and four Nx = 2 area-4 units in an order that reads the same both ways (144441, 414414, 441144, 414414, 144441), and the eleventh area-1 unit with two area-4 units (414) at the ends of the g2 rows, g1's in the lower and g3's in the upper; g1 next to the axis, g3 outside it, halves B mirrored, end dummies |
| g2 | eight devices as a cross-coupled pair of rows with end dummies, between the doublets' 414 groups |
| diodes | sixteen devices as a cross-coupled pair of rows with end dummies |
| node-2 loads | one row of pmosHV, the large mirrors drawn in two parts each, mirrored |
| IB1 sinks | one row with the common-mode devices, between the diodes and the node-2 loads, the cascode bias resistor at the left end and the adder tail at the right |
| tail sinks | the I2 sinks in 71 fingers over three rows at one pitch, every row mirrored about the axis; each tail split alike between the outer rows, the reference xmb2 and the fixed-load sink on both sides of a three-finger part of g2 in the middle of the centre row, and the common-mode sink in the middle of the outer rows |
| 2C1 | sixteen cmim units in a 4 x 4 checkerboard of its two anti-parallel halves, in the middle of the array |
| C1 | the floating units in the outer columns, each mirrored to a unit of the other orientation; the grounded units of N2P on the left and of N2N on the right |
| dummies | npn13G2 at both ends of every npn row, of the size of their neighbours, and a ring of cmim units round the array, every terminal on GND, and the same in the schematic's dummy section |

Each device terminal rises on its own vertical Metal3 track to its net's horizontal Metal4 track in the channel beside its row, with a via only there. The capacitors' channel lies between the array and the lowest row. Vertical trunks join a net's tracks in different channels. The ports (VCC GND INP INN OUTP OUTN IB1 IB2 ITAIL) are labelled on their Metal4 tracks in the top cell.

## Centroids

The script prints the centroid of every matched group, weighted by emitters (npn13G2) or gate width (MOS), with each member's offset from the group's first member. The table below is its output for the layout of 2026-12-25 (`make layout`). Every doublet half, g2, the diodes, the gain pair, every I2 sink and 2C1 are common-centroid. The cascodes, the adder, the node-2 loads and C1 are mirrored pairs, whose members lie on either side of the axis. The two loads of the gain stage are interleaved but odd in count, and the node-2 load row is not quite mirrored, because its reference devices (xmp4 and xmp3) differ in width.

| Group | Member | Count | x (um) | y (um) | Offset x (um) | Offset y (um) |
|---|---|---|---|---|---|---|
| g1 half A | area 4 | 22 | -31.836 | 148.912 | 0.000 | 0.000 |
| g1 half A | area 1 | 11 | -31.836 | 148.912 | 0.000 | 0.000 |
| g1 half B | area 4 | 22 | 31.836 | 148.912 | 0.000 | 0.000 |
| g1 half B | area 1 | 11 | 31.836 | 148.912 | 0.000 | 0.000 |
| g3 half A | area 4 | 22 | -83.836 | 150.649 | 0.000 | 0.000 |
| g3 half A | area 1 | 11 | -83.836 | 150.649 | 0.000 | 0.000 |
| g3 half B | area 4 | 22 | 83.836 | 150.649 | 0.000 | 0.000 |
| g3 half B | area 1 | 11 | 83.836 | 150.649 | 0.000 | 0.000 |
| g2 | N2N side | 4 | 0.000 | 104.838 | 0.000 | 0.000 |
| g2 | N2P side | 4 | 0.000 | 104.838 | 0.000 | 0.000 |
| diode loads | N1P | 8 | 0.000 | 205.848 | 0.000 | 0.000 |
| diode loads | N1N | 8 | 0.000 | 205.848 | 0.000 | 0.000 |
| gain pair | XD side | 6 | 0.000 | 45.767 | 0.000 | 0.000 |
| gain pair | XC side | 6 | 0.000 | 45.767 | 0.000 | 0.000 |
| I2 sinks | xmb2 | 2 | 0.000 | 299.200 | 0.000 | 0.000 |
| I2 sinks | g1 half A | 6 | 0.000 | 299.200 | 0.000 | 0.000 |
| I2 sinks | g1 half B | 6 | 0.000 | 299.200 | 0.000 | 0.000 |
| I2 sinks | g2 | 7 | 0.000 | 299.200 | 0.000 | 0.000 |
| I2 sinks | g3 half A | 6 | 0.000 | 299.200 | 0.000 | 0.000 |
| I2 sinks | g3 half B | 6 | 0.000 | 299.200 | 0.000 | 0.000 |
| I2 sinks | common mode | 2 | 0.000 | 299.200 | 0.000 | 0.000 |
| I2 sinks | fixed load | 2 | 0.000 | 299.200 | 0.000 | 0.000 |
| cascodes | D side | 3 | -37.425 | 65.323 | 0.000 | 0.000 |
| cascodes | C side | 3 | 37.425 | 65.323 | 74.850 | 0.000 |
| rsil loads | RC1 | 5 | -3.220 | 24.470 | 0.000 | 0.000 |
| rsil loads | RC2 | 5 | 3.220 | 24.470 | 6.440 | 0.000 |
| adder pair | E side | 1 | -12.475 | 85.333 | 0.000 | 0.000 |
| adder pair | F side | 1 | 12.475 | 85.333 | 24.950 | 0.000 |
| adder followers | C side | 1 | -37.425 | 85.333 | 0.000 | 0.000 |
| adder followers | D side | 1 | 37.425 | 85.333 | 74.850 | 0.000 |
| node 2 loads | N2P | 3 | -63.295 | 249.235 | 0.000 | 0.000 |
| node 2 loads | N2N | 3 | 61.295 | 249.235 | 124.589 | 0.000 |
| 2C1 | N1P top | 8 | 0.000 | -111.450 | 0.000 | 0.000 |
| 2C1 | N1N top | 8 | 0.000 | -111.450 | 0.000 | 0.000 |
| C1 floating | N2P top | 3 | -28.417 | -93.000 | 0.000 | 0.000 |
| C1 floating | N2N top | 3 | 28.417 | -93.000 | 56.833 | 0.000 |
| C1 grounded | N2P | 4 | -59.675 | -194.475 | 0.000 | 0.000 |
| C1 grounded | N2N | 4 | 59.675 | -194.475 | 119.350 | 0.000 |

## Size and wiring capacitance

The drawn core measures 271.5 x 588.1 um (159,670 um², the figure kq_core.area_um2 of LVS in `signoff run signoff/kq_core.toml`, working tree of 2026-12-25 with the common-mode sense gates on the nodes, against the 160,000 um² of the row core_area). Magic's extraction of that layout by `make extract` (capacitance only, 4.35 pF of wiring in all) puts the following on the signal nets.

| Net | Wiring (fF) | To GND (fF) | To its twin (fF) |
|---|---|---|---|
| N1P, N1N | 917, 911 | 357, 395 | 258 |
| N2P, N2N | 616, 625 | 238, 237 | 175 |
| E, F | 182, 170 | 76, 35 | 44 |
| C, D | 61, 60 | 29, 15 | 14 |

The sense pairs of the node-2 common-mode loop moved their gates from TAIL2, TAIL3A and TAIL3B to the nodes (note on bias failures). TAIL2 and the TAIL3 nets stayed in the channel of the sense row for the sinks beside it, so N1P, N1N, N2P and N2N came in as four new tracks there, and the core grew to 272.2 x 589.5 um, 160,462 um². The pmos row of the node-2 loads and the sense row were swapped, so that the sense row shares the channel of the diode loads, which already carries node 1 and node 2 (272.2 x 588.7 um). The gap between capacitor units was then cut from 1.4 to 1.3 um, which the kit's DRC decks accept, for the size above. The wiring on the signal nets moved by at most 11 fF.

The layout of 2026-12-24, with single area-1 devices in the doublets, had 0.71 pF on each node-1 net, 0.45 and 0.46 pF on the node-2 nets, 56 and 55 fF on E and F, and 3.49 pF in all. The node-1, node-2, E and F nets now reach 132 doublet units over seven rows instead of 20 over four, and their tracks run in three channels across the doublet rows and in the channels of the g2 rows, which adds 0.19 pF to node 1 and 0.16 pF to node 2. A sixth doublet row for the eleventh units instead of the ends of the g2 rows made the core 162,054 um², over the row core_area.

g1 lies next to the axis, because the wiring on E and F lowers the 20 MHz range more than the wiring on node 2 does. With g3 next to the axis instead, E and F carried 222 and 199 fF and the node-2 nets 540 and 558 fF, and `signoff sim signoff/klobiquad.toml func --corner tt,slow_cold,fast_hot --samples 0` gave a range ratio of 9.859 at fast_hot, under the 9.9 of the row range_ratio. With g1 next to the axis the same command gave 9.903 to 10.045, on the layout that still had ten area-1 units a half. Both runs used the extracted core, with kq_bias and kq_dac schematic.

## Departures from the plan

The rsil loads lie in a row rather than a column, because the risers of a column of resistors would all compete for the same few tracks. The tail sinks are interdigitated by parts of one to five fingers rather than finger by finger, and each part has its own diffusion. The three tail rows lie one pitch apart, so the tap strip between the second and third row has space added on both sides to match the channel between the first and second. The routing is not mirrored wire for wire. Within a channel each net's track lies next to its twin's, and a trunk lies where a column is free. The risers of the lower capacitor rows pass under the units above them.
