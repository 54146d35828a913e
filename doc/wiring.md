# Attenuator wiring

<!-- written by layout/wiring.tcl from the wire list of layout/attenuator.tcl (make wiring); do not edit by hand -->

The attenuator's wires are drawn so that each cell keeps its division. The shunt elements of the deep cells (b6, b7, b8h and b8) sit in four rows of their own at the bottom, and each has its own metal4 lead from the star point X. X is a metal4 pad where rdump, rsense and the rail port meet. The rest of the rail fans out from X as a 4 um metal4 bus. Each deep shunt element has its terminations beside it (t7 and a8_7 beside b7, a8h beside b8h, t8 beside b8, t6 beside b6 with a7_6 and a8_6 in the row just above), so that almost no stretch of a node bus lies between a shunt element and its termination. Every node bus is on metal4 at the left, every track is metal2 with metal3 over it, and the tracks are widened by how far their elements move a cell. A rail track lies nearest its units, because a stripe that crosses the other tracks weighs most in a shunt element.

Extraction carries capacitance only, so the leads are the kit's metal4 resistors, drawn from the schematic's w and l, and every simulation of the extracted attenuator sees them. The other wires are computed here.

## Method

layout/attenuator.tcl writes every wire it draws (each stripe from a unit to its track, each track segment between taps, each via array, bus segment, riser and lead) with its resistance from the kit's typical sheet and via figures (metal1 and metal2 0.125, metal3 and metal4 0.047 Ohm a square, via1 4.5, via2 and via3 3.41 Ohm a cut). layout/wiring.tcl solves that network in ngspice, one operating point a code, with each unit a fixed resistor, the sum node held to the rail as the amplifier holds it and a 100 uA sink at n0.

A unit measures 1449 Ohm at tt and 1194 Ohm at ff_hot (gate at the supply, 10 mV across it near 0.58 V). The figures below use 1194 Ohm, where the wires weigh most, with the metal raised by 19% for 85 C. Each unit's own contacts and its one via1 a terminal are the same in every unit, so they only scale R and are left out. The gate wiring and the substrate ties carry no current, and X is taken as one node.

From commit c73b628.

## Cells

Each cell's division with its wires against the same network with ideal wires. "Alone" is the cell with code 0's termination path as bench/cells.spice runs it. "Worst termination" is the largest shift over the codes in which a higher cell terminates it.

| Cell | Alone, tt (dB) | Alone, ff_hot (dB) | Worst termination, ff_hot (dB) |
|---|---|---|---|
| 1 | -0.0036 | -0.0052 | -0.0073 |
| 2 | -0.0057 | -0.0082 | -0.0079 |
| 3 | -0.0041 | -0.0060 | -0.0111 |
| 4 | -0.0076 | -0.0110 | -0.0205 |
| 5 | -0.0021 | -0.0030 | -0.0084 |
| 6 | -0.0085 | -0.0123 | +0.0163 |
| 7 | +0.0042 | +0.0060 | -0.0122 |
| 8 | -0.0131 | -0.0192 | +0.0000 |

## Elements

Each element's series resistance is the element alone between the ends of its tracks (its bus taps, X for a lead, the riser's top for n8, the rail bus tap for cells 1 to 5), with its wires against without. Its effect is that resistance through the cell's sensitivity at ff_hot: (1 - rho) r / b for a shunt element, -(1 - rho) r / R for a termination or a series element into a lower node. The four leads are the only wires drawn as kit resistors, and the resistance of a lead is counted in its element's row. A shunt element's figure also counts its node track up to the bus, which carries its termination's current too, so the figure errs high where the termination shares the row; the cell table above is the network itself.

| Element | Cell moved | Series resistance (Ohm) | Effect (dB) | Kit resistor |
|---|---|---|---|---|
| xa1_0 | none | 10.283 | +0.0000 |  |
| xa2_0 | none | 12.514 | +0.0000 |  |
| xa2_1 | 1 | 11.299 | -0.0035 |  |
| xa3_0 | none | 10.091 | +0.0000 |  |
| xa3_1 | 1 | 8.968 | -0.0027 |  |
| xa3_2 | 2 | 5.211 | -0.0031 |  |
| xa4_0 | none | 6.766 | +0.0000 |  |
| xa4_1 | 1 | 6.286 | -0.0019 |  |
| xa4_2 | 2 | 4.677 | -0.0028 |  |
| xa4_3 | 3 | 3.241 | -0.0038 |  |
| xa5_0 | none | 9.052 | +0.0000 |  |
| xa5_1 | 1 | 7.962 | -0.0024 |  |
| xa5_2 | 2 | 4.822 | -0.0029 |  |
| xa5_3 | 3 | 3.503 | -0.0041 |  |
| xa5_4 | 4 | 2.926 | -0.0063 |  |
| xa6_0 | none | 9.212 | +0.0000 |  |
| xa6_1 | 1 | 9.981 | -0.0031 |  |
| xa6_2 | 2 | 4.572 | -0.0027 |  |
| xa6_3 | 3 | 3.842 | -0.0045 |  |
| xa6_4 | 4 | 3.390 | -0.0073 |  |
| xa6_5 | 5 | 3.665 | -0.0139 |  |
| xa7_0 | none | 12.860 | +0.0000 |  |
| xa7_1 | 1 | 5.800 | -0.0018 |  |
| xa7_2 | 2 | 4.690 | -0.0028 |  |
| xa7_3 | 3 | 6.280 | -0.0073 |  |
| xa7_4 | 4 | 6.230 | -0.0135 |  |
| xa7_5 | 5 | 2.620 | -0.0099 |  |
| xa7_6 | 6 | 2.360 | -0.0140 |  |
| xa8_0 | none | 13.120 | +0.0000 |  |
| xa8_1 | 1 | 7.020 | -0.0021 |  |
| xa8_2 | 2 | 5.070 | -0.0030 |  |
| xa8_3 | 3 | 2.820 | -0.0033 |  |
| xa8_4 | 4 | 2.700 | -0.0058 |  |
| xa8_5 | 5 | 3.360 | -0.0127 |  |
| xa8_6 | 6 | 3.080 | -0.0183 |  |
| xa8_7 | 7 | 5.630 | -0.0440 |  |
| xa8h | 8h | 4.180 | -0.0326 |  |
| xb1 | 1 | 32.200 | +0.0004 |  |
| xb2 | 2 | 23.900 | +0.0011 |  |
| xb3 | 3 | 13.330 | +0.0024 |  |
| xb4 | 4 | 7.390 | +0.0053 |  |
| xb5 | 5 | 4.700 | +0.0138 |  |
| xb6 | 6 | 3.095 | +0.0395 | rlead6 |
| xb7 | 7 | 1.062 | +0.0742 | rlead7 |
| xb8 | 8 | 0.591 | +0.0414 | rlead8 |
| xb8h | 8h | 0.839 | +0.0587 | rlead8h |
| xt0 | none | 9.020 | +0.0000 |  |
| xt1 | 1 | 7.990 | -0.0024 |  |
| xt2 | 2 | 6.000 | -0.0036 |  |
| xt3 | 3 | 2.870 | -0.0033 |  |
| xt4 | 4 | 2.900 | -0.0063 |  |
| xt5 | 5 | 3.430 | -0.0130 |  |
| xt6 | 6 | 6.790 | -0.0403 |  |
| xt7 | 7 | 4.510 | -0.0352 |  |
| xt8 | 8 | 4.110 | -0.0321 |  |

## Codes

The amplifier holds sum at the sense, and the sense leaves X, so every drop between X and the shunt element of a code's top cell moves that code. The shunt elements of cells 6 to 8 have their own leads from X, so no other cell's current flows between them and the sense. The rail column is each code with only the rail's wires between X and its top cell's shunt element (the rail bus and the row's rail track for cells 1 to 5, the lead and the row's rail track for cells 6 to 8, both leads for cell 8) against ideal wires, and the total is each code with every wire against ideal wires. Both are taken against code 0 as the error is, at ff_hot, and each is the largest magnitude over the codes whose top cell it is.

| Top cell | Codes | Rail, worst (dB) | All wires, worst (dB) |
|---|---|---|---|
| 1 | 1 to 1 | +0.0000 | -0.0052 |
| 2 | 2 to 3 | +0.0003 | -0.0155 |
| 3 | 4 to 7 | +0.0017 | -0.0184 |
| 4 | 8 to 15 | +0.0071 | -0.0219 |
| 5 | 16 to 31 | +0.0135 | -0.0251 |
| 6 | 32 to 63 | +0.0077 | -0.0462 |
| 7 | 64 to 127 | +0.0256 | -0.0298 |
| 8 | 128 to 255 | +0.0290 | -0.0677 |

Elements whose wiring moves their cell by more than 0.005 dB without a kit resistor: xa5_4, xa6_4, xa6_5, xa7_3, xa7_4, xa7_5, xa7_6, xa8_4, xa8_5, xa8_6, xa8_7, xa8h, xb4, xb5, xt4, xt5, xt6, xt7, xt8.
