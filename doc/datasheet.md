# duffel-attenuator datasheet

duffel-attenuator is an 8-bit logarithmic current DAC with a voltage output, for SKY130 at 1.8 V. Each code step is 0.3125 dB, so codes 0 to 255 span 80 dB. The output is 0.6 V plus 100 uA x 2^(-code/19.27) through a 7.5 kOhm feedback resistor, which gives 0.75 V of full scale above 0.6 V at code 0. A power-up calibration nulls the output offset of the muted output, so that mute and the lowest levels meet at 0.6 V.

## Design

A cascoded NMOS mirror takes the 10 uA reference and sinks 100 uA from the attenuator's input node n0, or from the dump rail while the part is muted. The attenuator is a chain of eight current-divider cells of triode nfet_01v8 units with their gates at the supply, after Bult and Geelen, "An Inherent Linear and Compact MOST-Only Current Division Technique" (IEEE Journal of Solid-State Circuits, December 1992), as used in Guilherme and Franca, "A Logarithmic Digital-Analog Converter for Digital CMOS Technology" (section 2). Cell k divides by rho_k = 0.96466162^(2^(k-1)). Its shunt element b_k runs to the dump rail, its series element a_k comes from the node of the nearest lower active cell, and the termination R runs from the highest active cell to the summing node sum. Because both dump and sum sit at 0.6 V, the division is set by conductance ratios alone and does not depend on the devices' nonlinearity.

Every element is built from one unit device (w 6 um, l 1 um), in parallel where it is below R and in series where it is above R, so that each ratio is a count of units rather than a ratio of widths. The kit's models are binned, and units of different widths drift apart from corner to corner. The counts hold each rho within about 0.004 dB of its ideal value and each cell's input resistance within 0.08% of R. Cell 8 (rho 0.01) is built as two cascaded cells of rho 0.1.

| Cell | Weight | rho | a (units of R) | b (units of R) | Units |
|---|---|---|---|---|---|
| 1 | 1 | 27/28 | 1/28 | 27 | 28 + 27 |
| 2 | 2 | 27/29 | 1/26 + 1/32 | 13 + 1/2 | 2 x 58 + 15 |
| 3 | 4 | 0.86598 | 1/14 + 1/16 | 12 parallel with 14 | 3 x 30 + 26 |
| 4 | 8 | 3/4 | 1/4 | 3 | 4 x 4 + 3 |
| 5 | 16 | 0.5625 | 1/5 + 1/6 + 1/14 | 1 + 1/7 + 1/7 | 5 x 25 + 15 |
| 6 | 32 | 0.31624 | 1/3 + 1/4 + 1/10 | 1/5 + 1/5 + 1/16 | 6 x 17 + 26 |
| 7 | 64 | 1/10 | 1 parallel with 9 | 1/9 | 7 x 10 + 9 |
| 8 | 128 | 1/100 | two cells as cell 7 | | 9 x 10 + 18 |
| termination | | | 1 | | 9 x 1 |

When a cell is off, its series element is open and the next active cell takes its input from the node below, so every a_k is repeated once for each node that can feed it. A cell's a element is its multiplexer switch: the gate of each copy is a select, driven to the supply to conduct. This gives 45 selects. Each select has a starved driver whose make edge reaches 1.2 V in about 15 ns while its break edge takes about 80 ns, so n0 always has a path and the ladder's current at sum moves no faster than the amplifier follows. The drivers of cells 1, 2, 3 and 5, whose a elements are widest, are three to four times slower, to spread their channel charge.

The transimpedance amplifier is a two-stage Miller op-amp with a pfet_01v8_lvt input pair. Its non-inverting input is a Kelvin sense of the dump rail at the ladder, so sum follows dump and any drop in the dump wiring becomes a gain common to every code. The trim DAC injects up to plus or minus 64 LSB of 133 nA at sum (offset binary, so code 64 is zero), and the StrongARM comparator compares out with vcm.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | input | 10 uA reference current, sunk by the IP |
| dump | input | 0.6 V rail for the ladder's dump current (0 to 100 uA) |
| vcm | input | 0.6 V reference for the comparator; from the same source as dump |
| out | output | 0.6 V to 1.35 V; load at most 5 pF in parallel with at least 50 kOhm to vss |
| clk | input | 1 MHz clock of the controller |
| en | input | enable; low powers the IP down and resets the controller. Raise it only once vdd is above 1.62 V |
| code[7:0] | input | attenuation in steps of 0.3125 dB; changes just after a rising edge of clk |
| mute | input | user mute |
| recal | input | rerun the calibration with the bias on |
| ready | output | high once calibrated |

## Operation

After en rises, the controller holds the attenuator in the mute network (cells 1 to 7 active, the mirror's current steered to dump) with the trim at 64, lets the bias settle for 8 cycles, and then runs two successive-approximation searches of 7 cycles each. The comparator evaluates in the low half of each cycle, 500 ns after the trim changed. The second search exchanges the comparator's inputs and inverts its decision, and the rounded mean of the two results cancels the comparator's offset. ready rises 25 cycles after en.

In run, the code is registered on the falling edge of clk, so a new code reaches the selects within half a cycle. mute drives the mute network and the steer together, which is the calibrated state. A supply or temperature change after power-up moves the muted offset, because the ladder's resistance follows the gate drive while the trim current does not. A rising edge on recal while ready reruns the calibration without removing the bias.

## Results

See the table of results in the README, which names the run that made it.

![Error per code at typical](plots/error_tt.png)

![Enable, calibration and code steps at typical](plots/cal_tt.png)

![Attenuator layout](plots/attenuator_layout.png)

The plots are generated by `make plots` (tcl/plots.tcl with gnuplot) from `make typ` on commit 66af408 and `make cal CORNER=tt` on commit 2175778, which hold the same circuit, both with the extracted attenuator and without mismatch. The layout plot is rendered from the GDS of `make layout` by layout/render.py.

The cal plot shows the clicks that the row click bounds. The code and mute steps stay within a few millivolts of the band between their levels. The steps from code 0 to 1 and from 1 to 2 at 39 us and 40 us dip by about 50 mV for a few hundred nanoseconds, and the step from 2 to 3 at 41 us by about 100 mV, because the channel charge of the wide a elements of cells 1 and 2 is drawn from sum while they make. These clicks miss the row. The README's table gives click_mv at each corner.
