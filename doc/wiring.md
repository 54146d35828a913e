# Attenuator wiring

<!-- written by layout/wiring.tcl from the wire list of layout/attenuator.tcl (make wiring); do not edit by hand -->

The attenuator's wires are drawn so that each cell keeps its division. The shunt elements of the deep cells (b6, b7, b8h and b8) sit in four rows of their own at the bottom, each beside its termination (a8h for b8h), and each has its own metal4 lead from the star point X. X is a metal4 pad where rdump, rsense and the rail port meet. The rest of the rail fans out from X as a 4 um metal4 bus. Every node bus is on metal4 at the left, and the tracks of the exposed elements are wide metal2 with metal3 over them.

Extraction carries capacitance only, so the leads are the kit's metal4 resistors, drawn from the schematic's w and l, and every simulation of the extracted attenuator sees them. The other wires are computed here.

## Method

layout/attenuator.tcl writes every wire it draws (each stripe from a unit to its track, each track segment between taps, each via array, bus segment, riser and lead) with its resistance from the kit's typical sheet and via figures (metal1 and metal2 0.125, metal3 and metal4 0.047 Ohm a square, via1 4.5, via2 and via3 3.41 Ohm a cut). layout/wiring.tcl solves that network in ngspice, one operating point a code, with each unit a fixed resistor, the sum node held to the rail as the amplifier holds it and a 100 uA sink at n0.

A unit measures 1449 Ohm at tt and 1194 Ohm at ff_hot (gate at the supply, 10 mV across it near 0.58 V). The figures below use 1194 Ohm, where the wires weigh most, with the metal raised by 19% for 85 C. Each unit's own contacts and its one via1 a terminal are the same in every unit, so they only scale R and are left out. The gate wiring and the substrate ties carry no current, and X is taken as one node.

From commit b1a429e.

## Cells

Each cell's division with its wires against the same network with ideal wires. "Alone" is the cell with code 0's termination path as bench/cells.spice runs it. "Worst termination" is the largest shift over the codes in which a higher cell terminates it.

| Cell | Alone, tt (dB) | Alone, ff_hot (dB) | Worst termination, ff_hot (dB) |
|---|---|---|---|
| 1 | -0.0145 | -0.0210 | -0.0358 |
| 2 | -0.0286 | -0.0413 | -0.0452 |
| 3 | -0.0304 | -0.0438 | -0.0588 |
| 4 | +0.0161 | +0.0230 | +0.0247 |
| 5 | -0.0063 | -0.0092 | -0.0164 |
| 6 | -0.0093 | -0.0134 | +0.0057 |
| 7 | +0.0129 | +0.0185 | +0.1260 |
| 8 | -0.0021 | -0.0033 | +0.0000 |

## Elements

Each element's series resistance is the element alone between the ends of its tracks (its bus taps, X for a lead, the riser's top for n8), with its wires against without. Its effect is that resistance through the cell's sensitivity at ff_hot: (1 - rho) r / b for a shunt element, -(1 - rho) r / R for a termination or a series element into a lower node. So far the four leads are the only wires drawn as kit resistors.

| Element | Cell moved | Series resistance (Ohm) | Effect (dB) | Kit resistor |
|---|---|---|---|---|
| xa1_0 | none | 45.234 | +0.0000 |  |
| xa2_0 | none | 55.746 | +0.0000 |  |
| xa2_1 | 1 | 55.122 | -0.0169 |  |
| xa3_0 | none | 45.257 | +0.0000 |  |
| xa3_1 | 1 | 44.632 | -0.0137 |  |
| xa3_2 | 2 | 44.008 | -0.0265 |  |
| xa4_0 | none | 34.043 | +0.0000 |  |
| xa4_1 | 1 | 40.598 | -0.0124 |  |
| xa4_2 | 2 | 47.075 | -0.0283 |  |
| xa4_3 | 3 | 28.448 | -0.0331 |  |
| xa5_0 | none | 41.693 | +0.0000 |  |
| xa5_1 | 1 | 41.069 | -0.0126 |  |
| xa5_2 | 2 | 40.444 | -0.0244 |  |
| xa5_3 | 3 | 39.820 | -0.0463 |  |
| xa5_4 | 4 | 5.411 | -0.0117 |  |
| xa6_0 | none | 37.720 | +0.0000 |  |
| xa6_1 | 1 | 59.442 | -0.0182 |  |
| xa6_2 | 2 | 36.471 | -0.0220 |  |
| xa6_3 | 3 | 35.847 | -0.0417 |  |
| xa6_4 | 4 | 5.677 | -0.0123 |  |
| xa6_5 | 5 | 6.446 | -0.0245 |  |
| xa7_0 | none | 53.650 | +0.0000 |  |
| xa7_1 | 1 | 28.780 | -0.0088 |  |
| xa7_2 | 2 | 42.960 | -0.0259 |  |
| xa7_3 | 3 | 51.270 | -0.0597 |  |
| xa7_4 | 4 | 8.590 | -0.0186 |  |
| xa7_5 | 5 | 4.450 | -0.0169 |  |
| xa7_6 | 6 | 5.990 | -0.0355 |  |
| xa8_0 | none | 58.110 | +0.0000 |  |
| xa8_1 | 1 | 27.450 | -0.0084 |  |
| xa8_2 | 2 | 41.890 | -0.0252 |  |
| xa8_3 | 3 | 26.200 | -0.0305 |  |
| xa8_4 | 4 | 4.560 | -0.0099 |  |
| xa8_5 | 5 | 6.370 | -0.0242 |  |
| xa8_6 | 6 | 6.530 | -0.0388 |  |
| xa8_7 | 7 | 3.470 | -0.0271 |  |
| xa8h | 8h | 4.670 | -0.0365 |  |
| xb1 | 1 | 65.300 | +0.0007 |  |
| xb2 | 2 | 55.600 | +0.0025 |  |
| xb3 | 3 | 40.440 | +0.0073 |  |
| xb4 | 4 | 64.150 | +0.0462 |  |
| xb5 | 5 | 6.370 | +0.0188 |  |
| xb6 | 6 | 4.087 | +0.0522 | rlead6 |
| xb7 | 7 | 1.269 | +0.0886 | rlead7 |
| xb8 | 8 | 0.755 | +0.0528 | rlead8 |
| xb8h | 8h | 1.081 | +0.0755 | rlead8h |
| xt0 | none | 57.750 | +0.0000 |  |
| xt1 | 1 | 59.090 | -0.0181 |  |
| xt2 | 2 | 63.230 | -0.0381 |  |
| xt3 | 3 | 39.660 | -0.0462 |  |
| xt4 | 4 | 6.010 | -0.0130 |  |
| xt5 | 5 | 6.630 | -0.0252 |  |
| xt6 | 6 | 8.940 | -0.0531 |  |
| xt7 | 7 | 4.670 | -0.0365 |  |
| xt8 | 8 | 4.280 | -0.0334 |  |

## Rail

The amplifier holds sum at the sense, so a drop between X and the shunt element of a code's top cell moves that code. The shunt elements of cells 6 to 8 have their own leads from X, so no other cell's current flows between them and the sense. The fan column is each code's output with the fan and its bus against the same with them ideal, which for every top cell is the fan's resistance in series with the shunt elements of cells 1 to 5. The total is each code with every wire against ideal wires. Both are at ff_hot.

| Top cell | Codes | Fan, worst (dB) | All wires, worst (dB) |
|---|---|---|---|
| 1 | 1 to 1 | +0.00002 | -0.0210 |
| 2 | 2 to 3 | +0.00019 | -0.0770 |
| 3 | 4 to 7 | +0.00107 | -0.1266 |
| 4 | 8 to 15 | +0.00490 | -0.0746 |
| 5 | 16 to 31 | +0.00997 | -0.1403 |
| 6 | 32 to 63 | +0.01003 | -0.1645 |
| 7 | 64 to 127 | +0.01006 | -0.1313 |
| 8 | 128 to 255 | +0.00996 | +0.2150 |

Elements whose wiring moves their cell by more than 0.005 dB without a kit resistor: xa2_1, xa3_1, xa3_2, xa4_1, xa4_2, xa4_3, xa5_1, xa5_2, xa5_3, xa5_4, xa6_1, xa6_2, xa6_3, xa6_4, xa6_5, xa7_1, xa7_2, xa7_3, xa7_4, xa7_5, xa7_6, xa8_1, xa8_2, xa8_3, xa8_4, xa8_5, xa8_6, xa8_7, xa8h, xb3, xb4, xb5, xt1, xt2, xt3, xt4, xt5, xt6, xt7, xt8.
