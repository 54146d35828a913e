# duffel-attenuator datasheet

duffel-attenuator is an 8-bit logarithmic current DAC with a voltage output, for SKY130 at 1.8 V. Each code step is 0.3125 dB, so codes 0 to 255 span 80 dB. The output is 0.6 V plus 100 uA x 2^(-code/19.27) through a 7.5 kOhm feedback resistor, which gives 0.75 V of full scale above 0.6 V at code 0. A power-up calibration nulls the offset of the muted output, so that mute and the lowest levels meet at 0.6 V.

```
 iref 10 uA                               0.6 V rail: dump and vcm
      |                                        |                      |
+-----v-------+   n0   +--------------+  dump  |                      |
| sink_mirror |------->|  attenuator  |<-------+  steer (mute)        |
|   1:10      |------->|  8 cells     |                               |
+-------------+ steer  |  45 selects  |--dump sense-->(+)             |
                       |              |--sum--------->(-) tia --+---> out
                       +--------------+        ^     Rf 7.5k    |
                                               |                |
                                         +-----+----+     +-----v------+
                                         | trim_dac |     | comparator |<-- vcm
                                         |  7 bit   |     |  StrongARM |
                                         +-----^----+     +-----+------+
                                               | trim           | decision
clk 1 MHz, en, code[7:0], mute   +-------------+-------+        |
 ------------------------------->|     duffel_ctrl     |<-------+
                                 |   (SystemVerilog)   |--> sel[44:0], steer, swap, cclk, ready
                                 +---------------------+
```

## Design

A cascoded NMOS mirror takes the 10 uA reference and sinks 100 uA from the attenuator's input node n0, or from the dump rail while the part is muted. The attenuator is a chain of eight current-divider cells of triode nfet_01v8 units with their gates at the supply, after Bult and Geelen, "An Inherent Linear and Compact MOST-Only Current Division Technique" (IEEE Journal of Solid-State Circuits, December 1992), as used in Guilherme and Franca, "A Logarithmic Digital-Analog Converter for Digital CMOS Technology" (section 2). Cell k divides by rho_k = 0.96466162^(2^(k-1)). Its shunt element b_k runs to the dump rail, its series element a_k comes from the node of the nearest lower active cell, and the termination R runs from the highest active cell to the summing node sum. Because both dump and sum sit at 0.6 V, the division is set by conductance ratios alone and does not depend on the devices' nonlinearity.

Every element is built from one unit device (w 6 um, l 1 um), in parallel where it is below R and in series where it is above R, so that each ratio is a count of units rather than a ratio of widths. The kit's models are binned, and units of different widths drift apart from corner to corner. Cell 8 (rho 0.01) is built as two cascaded cells of rho 0.1.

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

The transimpedance amplifier is a two-stage Miller op-amp with a folded-cascode first stage and a pfet_01v8_lvt input pair. Its non-inverting input is a Kelvin sense of the dump rail at the ladder, so sum follows dump and any drop in the dump wiring becomes a gain common to every code. The trim DAC injects up to plus or minus 64 LSB of about 133 nA at sum (offset binary, so code 64 is zero), and the StrongARM comparator compares out with vcm.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | input | 10 uA reference current, sunk by the IP |
| dump | input | 0.6 V rail for the ladder's dump current (0 to 100 uA) |
| vcm | input | 0.6 V reference for the comparator, from the same source as dump |
| out | output | 0.6 V plus 0 to 0.75 V of signal at tt (full scale moves with the feedback resistor's corner) |
| clk | input | 1 MHz clock of the controller |
| en | input | enable. Low powers the IP down and resets the controller. Raise it only once vdd is above 1.62 V |
| code[7:0] | input | attenuation in steps of 0.3125 dB, written just after a rising edge of clk |
| mute | input | user mute, written just after a rising edge of clk |
| recal | input | reruns the calibration with the bias on (rising edge, while ready is high) |
| ready | output | high once calibrated |

## Operating conditions

The figures below hold under these conditions, which every testbench applies.

| Quantity | Condition |
|---|---|
| Supply | 1.62 V to 1.98 V, through 1 Ohm |
| Temperature | -40 C to 85 C |
| Clock | 1 MHz, 50% duty cycle, edges of 2 ns or faster |
| Reference current | 10 uA into iref from a source with compliance up to vdd |
| dump and vcm | one 0.6 V source, each pin fed through at most 50 Ohm |
| Output load | at most 5 pF in parallel with at least 50 kOhm to vss |
| Digital inputs | driven through 100 Ohm, switching between vss and vdd |

## Operation

After en rises, the controller holds the attenuator in the mute network (cells 1 to 7 active, the mirror's current steered to dump) with the trim at 64, lets the bias settle for 8 cycles, and then runs two successive-approximation searches of 7 cycles each. The comparator evaluates in the low half of each cycle, 500 ns after the trim changed. The second search exchanges the comparator's inputs and inverts its decision, and the rounded mean of the two results cancels the comparator's offset. ready rises 25 rising edges after en.

| Step | Cycles | State |
|---|---|---|
| wake | 2 | en is released through two flops. Mute network, steer to dump, trim 64 |
| settle | 8 | bias, amplifier and mirror settle |
| search 1 | 7 | one trim bit a cycle, MSB first, comparator inputs direct |
| search 2 | 7 | the same with the inputs exchanged and the decision inverted |
| mean | 1 | trim = (T1 + T2 + 1) >> 1 |
| run | | ready high. The selects follow code, and mute drives the mute network and the steer together |

In run, the code is registered on the falling edge of clk, so a new code reaches the selects half a cycle after it is written. A drop of en of any length restarts the sequence from wake. A supply or temperature change after power-up can move the muted offset, because the share of the amplifier's own offset that reaches out depends on the ladder's resistance, which follows the gate drive. A rising edge on recal while ready reruns the calibration without removing the bias, and ready is low until it ends 25 edges later. The row recal_offset holds the offset after a supply fall from 1.8 V to 1.62 V and a recal.

The trim spans 128 steps of about 1 mV at the output, and the step follows the feedback resistor's corner (the calibration record gives it at each corner). The comparator's offset cancels only while the offset before calibration lies inside the trim range by more than the comparator's own offset. Near either end of the range the two searches no longer straddle the null, and the residual grows by up to the comparator's offset.

## Electrical characteristics

<!-- results: written by tcl/results.tcl from one whole signoff run; do not edit by hand -->
<!-- results end -->

## Real-number model

rtl/duffel_model.sv models the analog core for logic simulation and for records too long for the transistors. It takes the controller's pins and gives out and the comparator's decision:

- out = vcm + Voff + Vfs x (product of rho_k over the active cells) while playing, and vcm + Voff while the steer is at dump,
- Voff = Voff0 - (trim - 64) x Vlsb,
- out settles to a new level with one time constant tau after each change of its inputs,
- the comparator decides on the rising edge of its clock, and its decision is high when its plus input, with its own offset and noise added, is above its minus input (out and vcm, exchanged while swap is high).

Every parameter comes from a block testbench of the transistors at the same corner. The model testbench (`make model`) runs them, fits the model, runs it in Icarus with the controller through enable, calibration and codes 0 to 127, and compares its error per code with the transistor sweep at the same corner.

| Parameter | Testbench | Meaning |
|---|---|---|
| rho_1 to rho_8 | cells: the attenuator alone, sum held to the dump sense | each cell's division, the current at sum with the cell alone against code 0 |
| Vfs | amp: mirror, attenuator, amplifier and trim DAC | out at code 0 less the muted out |
| Voff0, Vlsb | amp | muted out less vcm at trim 64, and the step of one trim code |
| tau | amp | time to 63% of the output's step after a 1 uA step at sum, at code 32 |
| comparator offset | cmp_offset: the comparator alone with its clock gate | the input at which the decision first turns high on a ramp of 0.25 mV a decision |

<!-- model: written by tcl/results.tcl; do not edit by hand -->
<!-- model end -->

## Mismatch spread

`make sweep-full` sweeps codes 0 to 255 at every corner over 25 mismatch samples and records the result in doc/sweep_full.md. On commit e095fec, which holds the same circuit as the table above, every one of the 100 samples met err_0_63, err_0_127 and err_128_191, with worst figures of 0.105, 0.213 and 1.75 dB, all at ss_cold.

## Calibration over mismatch

<!-- record: written by tcl/results.tcl from the calibration record; do not edit by hand -->
<!-- record end -->

## Controller implementation

<!-- flow: written by tcl/results.tcl from the flow testbench; do not edit by hand -->
<!-- flow end -->

## Plots

The plots are drawn by `make plots` (tcl/plots.tcl with gnuplot, and layout/render.py in KLayout) from nominal runs at the four corners without mismatch, each with the extracted attenuator, made with the circuit and testbenches of commit 661df9b.

![Error per code at the four corners](plots/error_corners.png)

The error per code comes from `DUFFEL_LAST_CODE=255 signoff sim signoff/duffel.toml sweep --corner tt,ss_cold,ss_hot,ff_hot --samples 0`. No row covers the codes above 191, where out is within a few millivolts of its muted level.

![Enable, calibration and code steps at typical](plots/cal_tt.png)

![Code and mute steps at typical](plots/steps_tt.png)

![Code and mute steps at ff_hot](plots/steps_ff_hot.png)

The calibration waveform and the step panels come from `signoff sim signoff/duffel.toml cal --corner tt,ss_cold,ss_hot,ff_hot --samples 0`. Each panel's title gives that step's click, the largest excursion of out outside the band between its old and new level.

![Supply rejection at code 0](plots/psrr.png)

The supply rejection comes from `signoff sim signoff/duffel.toml psrr --corner tt,ss_cold,ss_hot,ff_hot --samples 0`, and the dots mark psrr_db at 1 MHz.

![Transimpedance loop gain and phase](plots/loop.png)

The loop gain and phase at code 0 and in the mute network come from `signoff sim signoff/duffel.toml loop --corner tt,ss_cold,ss_hot,ff_hot --samples 0`.

![Attenuator layout](plots/attenuator_layout.png)

The layout is rendered from the GDS of `make layout`.

## Known limitations

The steps between the lowest codes click. The channel charge of the wide a elements of cells 1 and 2 reaches sum while they make, and out leaves the band between its old and new level for a few hundred nanoseconds on the steps 0 to 1, 1 to 2 and 2 to 3, by the amounts that the row click gives in the table above. This misses the project's own bound of 7.5 mV, and it is listed as an open item.

The model has one settling time constant and no select edges, so it settles a code step faster than the transistors do, and it holds the offset left by the trim at every code, where the transistors' offset changes a little with the ladder's resistance seen from sum.
