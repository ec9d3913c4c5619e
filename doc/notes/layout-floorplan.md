# Core layout: floor plan

The core (adder, biquad, gain stage, followers, C1, 2C1 and the tail sinks) is drawn by layout/kq_core.py from the kit's KLayout PCells, and `make layout` writes build/gds/kq_core.gds and the overview doc/figures/kq_core_layout.png. The script reads the flattened netlist of cells/kq_core.spice, so the wiring always follows the schematic, and takes only the placement from its own table of instance names. It stops with a list of every instance that the table lacks and every entry that the netlist lacks.

The transistors and resistors sit in rows above the capacitor arrays. Each row is centred on the vertical axis, with the devices driven from EP, N1P and N2P on the left and their twins mirrored on the right, so that every matched device has its twin at the same distance from the axis. Two rows share each routing channel. Substrate tie strips run the full width under the lowest row, between one pair of rows and the next, and over the top row, and every pmosHV has an n-well tie at both ends.

| Part | Arrangement |
|---|---|
| gain stage | pair of three Nx = 10 devices a side in one row, alternating A and B about the axis, the Nx = 1 followers at its ends and a dummy beyond each; cascodes in the row above |
| rsil loads | the ten units of both loads interleaved in one row under the gain stage, mirrored |
| adder | pair and followers in one row, mirrored, with end dummies |
| g1, g3 | each doublet's ten devices as a cross-coupled pair of rows (A over B on the left, B over A on the right), the area-1 devices next to the axis, end dummies |
| g2 | eight devices as a cross-coupled pair of rows with end dummies |
| diodes | sixteen devices as a cross-coupled pair of rows with end dummies |
| node-2 loads | one row of pmosHV, the large mirrors drawn in two parts each, mirrored |
| tail sinks | the I2 sinks drawn as parts of two fingers (g1 and g3 halves) and three fingers (g2), interleaved over two rows about the reference xmb2 in the middle, the halves A on the left and B on the right |
| 2C1 | sixteen cmim units in a 4 x 4 checkerboard of its two anti-parallel halves, in the middle of the array |
| C1 | the floating units in the outer columns, each mirrored to a unit of the other orientation; the grounded units of N2P on the left and of N2N on the right |
| dummies | npn13G2 at both ends of every npn row and a ring of cmim units round the array, every terminal on GND, and the same in the schematic's dummy section |

Each device terminal rises on its own vertical Metal3 track to its net's horizontal Metal4 track in the channel beside its row, with a via only there. The capacitors' channel lies between the array and the lowest row. Vertical trunks join a net's tracks in different channels. The ports (VCC GND INP INN OUTP OUTN IB1 IB2 ITAIL) are labelled on their Metal4 tracks in the top cell.

The drawn core measures 272.2 x 539.5 um (146,846 um², the figure kq_core.area_um2 of LVS in `signoff run signoff/kq_core.toml`, working tree of 2026-12-24). Magic's extraction of that layout (capacitance only, 3.49 pF of wiring in all) puts 0.71 pF on each node-1 net, 0.45 and 0.46 pF on the node-2 nets, 56 and 55 fF on E and F, and 78 and 76 fF on C and D, where the schematic had estimated 150 fF on the nodes and 40 fF on E, F, C and D. Of each node-1 figure, 0.33 pF is to GND and 0.18 pF to the other node-1 net. The same run gave 5.49 mW for the supply power of the power bench at tt with the extracted core.

## Departures from the plan

The rsil loads lie in a row rather than a column, because the risers of a column of resistors would all compete for the same few tracks. The tail sinks are interdigitated by parts of two or three fingers rather than finger by finger, and each part has its own diffusion. The routing is not mirrored wire for wire. Within a channel each net's track lies next to its twin's, and a trunk lies where a column is free. The risers of the lower capacitor rows pass under the units above them.
