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

A cascoded NMOS mirror takes the 10 uA reference and sinks 100 uA from the attenuator's input node n0, or from the attenuator's rail while the part is muted. The muted current returns through the same dump wire (rdump) as a playing code's, so the calibration nulls the level that every code plays against, and the wire's drop becomes a gain error of rdump over Rf, below 0.001 dB. The attenuator is a chain of eight current-divider cells of triode nfet_01v8 units with their gates at the supply, after Bult and Geelen, "An Inherent Linear and Compact MOST-Only Current Division Technique" (IEEE Journal of Solid-State Circuits, December 1992), as used in Guilherme and Franca, "A Logarithmic Digital-Analog Converter for Digital CMOS Technology" (section 2). Cell k divides by rho_k = 0.96466162^(2^(k-1)). Its shunt element b_k runs to the dump rail, its series element a_k comes from the node of the nearest lower active cell, and the termination R runs from the highest active cell to the summing node sum. Because both dump and sum sit at 0.6 V, the division is set by conductance ratios alone and does not depend on the devices' nonlinearity.

Every element is built from one unit device (w 3 um, l 0.5 um), in parallel where it is below R and in series where it is above R, so that each ratio is a count of units rather than a ratio of widths. The kit's models are binned, and units of different widths drift apart from corner to corner. The unit is short because the channel charge that an element forms or releases when its select moves reaches sum, and that charge falls with the square of the length at one w/l, while mismatch grows only as the inverse square root of the area. Cell 8 (rho 0.01) is built as two cascaded cells of rho 0.1.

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

When a cell is off, its series element is open and the next active cell takes its input from the node below, so every a_k is repeated once for each node that can feed it. A cell's a element is its multiplexer switch: the gate of each copy is a select, driven to the supply to conduct. This gives 45 selects. The copy a_k_0, fed from n0, is the cell's entry, and the termination t0 is the entry of code 0.

Most selects have a ramp driver that moves the gate line at a fixed 0.5 uA in either direction, from a bias mirrored off iref. The channel charge of an element then reaches sum at about 0.35 uA whatever its width, and a wide element just takes longer: about 3.5 us for the 58 units of a copy of a2, up to 2 us for cells 1, 3, 5 and 6 and well under 1 us for a termination. The narrow entries a4_0, a7_0 and a8_0 are padded to about 1 us, because an entry pulls its idle node from the rail to n0. The terminations are padded to 0.5 pF, because the select tracks of t1 to t8 run beside those of t0 and t6. A new termination must be fully on before the new entry draws current through it, and at 0.5 uA a termination took 3.4 us to swing at ss_cold, so the terminations make at 2 uA and break at 0.5 uA, last in a change. The step from code 0 to code 32 switches only a6_0, t6 and t0 and must settle within a microsecond, so those three have faster edges. The table gives every select's edges.

| Selects | Make | Break |
|---|---|---|
| a1 to a5, a6_1 to a6_5, a7, a8 | ramp at 0.5 uA | ramp at 0.5 uA |
| a6_0 | about 15 to 25 ns | ramp at 0.5 uA |
| t0 | ramp at 2 uA | about 80 ns |
| t1 to t5, t7, t8 | ramp at 2 uA | ramp at 0.5 uA |
| t6 | about 25 ns | about 80 ns |

The steer moves the mirror's current between the ladder and dump with two ramp drivers at 0.5 uA that cross halfway in about 2 us, so that mute and unmute move out smoothly.

The transimpedance amplifier is a two-stage Miller op-amp with a folded-cascode first stage and a pfet_01v8_lvt input pair. Its non-inverting input is a Kelvin sense of the dump rail at the ladder, so sum follows dump and any drop in the dump wiring becomes a gain common to every code. The trim DAC injects up to plus or minus 64 LSB of about 133 nA at sum (offset binary, so code 64 is zero), and the StrongARM comparator compares out with vcm.

## Layout and wiring resistance

The attenuator is drawn by layout/attenuator.tcl and extracted for every simulation of the whole circuit. The extraction carries capacitance only, because Magic's extraction with resistance stops with a segmentation fault (signal 11) on this layout. The only wires whose resistance any simulation holds are the dump and sense wires, rdump and rsense, drawn as the kit's metal1 resistors in both the schematic and the layout. The other wires of the present layout are ideal in every run, and their resistance has not been computed for it. By its geometry the exposed ones are the straps of the deep cells' shunt elements: about 16 Ohm in series with b7 (R/9), which reads +0.78 dB at code 64 in the schematic, and b8h and b8 are built alike. The figures of this datasheet therefore do not hold that error.

A wire in series with b_k moves rho_k by (1 - rho_k) times the wire's share of b_k, about 0.05 dB an Ohm for R/9, so cells 6 to 8 are the exposed ones. A redraw that computes every wire's resistance and draws the leads of the deep shunt elements as kit metal4 resistors from a star point at the sense was made on commits 8cdfd81 to c73b628. With it every cell read within 0.021 dB of its ideal division at ff_hot, but the whole-circuit transients at ss_hot failed to start (doc/failures.md), so it was withdrawn before release and is not part of this design.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | input | 10 uA reference current, sunk by the IP |
| dump | input | 0.6 V rail for the ladder's dump current and the muted current (about 100 uA in every state) |
| vcm | input | 0.6 V reference for the comparator, from the same source as dump |
| out | output | 0.6 V plus 0 to the full scale at code 0, about 0.75 V at tt. Full scale follows the feedback resistor's corner, and the table of figures without a row gives out at code 0 at each corner |
| clk | input | 1 MHz clock of the controller |
| en | input | enable. Low resets the controller and turns the bias off. The supply current with en low is not specified, and it is not zero while a resistive load is at out. Raise en only once vdd is above 1.62 V |
| code[7:0] | input | attenuation in steps of 0.3125 dB, written just after a rising edge of clk |
| mute | input | user mute, written just after a rising edge of clk |
| recal | input | mutes and reruns the calibration with the bias on (rising edge, while ready is high) |
| ready | output | high once calibrated |

## Operating conditions

The figures below hold under these conditions, which every testbench applies.

| Quantity | Condition |
|---|---|
| Supply | 1.62 V to 1.98 V, through 1 Ohm |
| Temperature | -40 C to 85 C |
| Clock | 1 MHz, 50% duty cycle, edges of 2 ns or faster |
| Reference current | 10 uA into iref, with at least 10 MOhm from vdd to iref, from a source with compliance up to vdd. The figures hold at 10 uA. At ss_hot (ss, 1.62 V, 85 C) out at code 0 is 0.13 V below the supply, so a reference a few percent above 10 uA takes the supply rejection at 1 MHz below the specification's 20 dB there |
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
| run | | ready high. The network follows code, or the mute network with the current steered to dump while mute is high |

In run, the controller moves from one network to the next in up to six stages, each on a falling edge of clk: it makes the new terminations, then the new series elements, then the new entry, breaks the old entry, and then the old series elements and the old terminations. Only the entries switch while the ladder's current flows through them, so the output moves from the old level to the new one as the current shifts from one path to the other, and the other elements move while no current reaches them. Each stage is held until its slowest gate line has moved: four cycles when a copy of a2 moves or a6_0 breaks, two for cells 1, 3, 5 and 6, the padded entries and terminations and the make of t0, and one otherwise. The steer is held three cycles after it moves to dump, until its lines are at the rails, and one cycle after it moves to the ladder. The change from code 0 to code 32 is made on one falling edge. Any other change ends within 20 falling edges of the code being written, and the click figures hold for codes written no faster than that. A code written during a change is taken up when the change ends. Mute first steps to the mute network, which plays code 127, and then steers the current to dump. Unmute steers first, at the mute network, and then steps to the code. The muted output therefore always sees the mute network, whose ladder resistance the calibration was made at, because a network changed behind the steer would move the muted output by the share of the amplifier's offset that the ladder's resistance sets. A user mute written during a change takes effect when that change ends. After enable the first code has its level once its entry is in, at most 13 falling edges after ready by the controller's timing, so out settles about 38 us after en rises at the latest. The row enable holds code 0.

The step figure of the table of results runs from the code's write, 100 ns after a rising edge, to 0.1 dB. It holds the controller's latency to the next falling edge, about 0.4 us, which the table of figures without a row gives apart from the settling after the select edge.

A drop of en of any length restarts the sequence from wake. A supply or temperature change after power-up can move the muted offset, because the share of the amplifier's own offset that reaches out depends on the ladder's resistance, which follows the gate drive. A rising edge on recal while ready drops ready and mutes as above, with the user's trim still loaded. Once the mute network and the steer are in, three cycles after the steer moved, the controller loads trim 64 and reruns the calibration without removing the bias, and ready rises 25 edges later. The row recal_offset holds the offset after a supply fall from 1.8 V to 1.62 V and a recal. out is defined only while ready is high. Between en and ready, and after en falls, it is not held at 0.6 V, and the table of figures without a row gives its largest distance from 0.6 V in both.

The trim spans 128 steps of about 1 mV at the output, and the step follows the feedback resistor's corner (the calibration record gives it at each corner). The comparator's offset cancels only while the offset before calibration lies inside the trim range by more than the comparator's own offset. Near either end of the range the two searches no longer straddle the null, and the residual grows by up to the comparator's offset.

## Electrical characteristics

The tables of this section come from run S, `bash .ci/run` in a fresh clone on commit 6076fab, the current design. The click row there takes the steps of the click testbench's CI sequence; the whole set of steps is in doc/click_full.md, from an earlier design. The attenuator's wires other than rdump and rsense are ideal in these runs (Layout and wiring resistance, above).

<!-- results: written by tcl/results.tcl from one whole signoff run; do not edit by hand -->
From run S, `bash .ci/run` in a fresh clone with an empty HOME on commit 6076fab (1721 s wall and 192 CPU-minutes of user time on 8 cores, with two recal simulations beside it on the machine for its first 18 minutes). The whole circuit's configuration ended in SIGNOFF PASS, and the attenuator's own configuration in SIGNOFF PASS. A range is the least and greatest figure over the mismatch samples that a row holds at that corner. "transistors, attenuator extracted" is a simulation of the blocks' transistors with the attenuator's capacitance-only extraction, which signoff labels "on the schematic" because the other blocks are not drawn.

Whole circuit:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Figure from | Status |
|---|---|---|---|---|---|---|---|
| err_0_127: error on codes 0 to 127, transistors, mismatch | at most 1.0 dB | 0.0592 to 0.171 (8 runs) | 0.122 to 0.337 (8 runs) | 0.0961 to 0.244 (8 runs) | 0.0545 to 0.153 (8 runs) | transistors, attenuator extracted | met on the schematic |
| err_0_63: error on codes 0 to 63, extracted attenuator | at most 0.3 dB | 0.0317 | 0.0266 | 0.0333 | 0.0308 | transistors, attenuator extracted | met on the schematic |
| err_128_191: error on codes 128 to 191 | at most 2.0 dB (stretch) | 0.0293 | 0.0319 | 0.0387 | 0.0240 | transistors, attenuator extracted | met on the schematic (stretch) |
| offset_after: output offset after calibration, mismatch | at least -2.0 mV, at most 2.0 mV | 0.0604 to 0.576 (4 runs) | 0.221 to 0.455 (4 runs) | 0.171 to 0.825 (4 runs) | -0.264 to 0.678 (4 runs) | transistors, attenuator extracted | met on the schematic |
| offset_before: output offset before calibration | none (printed) | -4.52 | -4.29 | -4.61 | -4.72 | transistors, attenuator extracted | measured on the schematic (stretch) |
| enable: enable to a calibrated, settled output, 1 MHz clock | at most 40.0 us | 29.7 | 29.6 | 29.6 | 29.7 | transistors, attenuator extracted | met on the schematic |
| step: code 0 to 32 step, settled to 0.1 dB, extracted attenuator | at most 1.0 us | 0.773 | 0.793 | 0.826 | 0.720 | transistors, attenuator extracted | met on the schematic |
| func_tt: whole circuit after calibration, codes 0, 32 and 127, typical | at most 1.0 dB | 0.0222 |  |  |  | transistors, attenuator extracted | met on the schematic |
| func: whole circuit after calibration, codes 0, 32 and 127 | at most 1.0 dB | 0.0222 | 0.00556 | 0.0273 | 0.0236 | transistors, attenuator extracted | met on the schematic |
| idd: supply current at code 0 | at most 500.0 uA | 351 |  |  |  | transistors, attenuator extracted | met on the schematic |
| psrr: supply to output rejection at 1 MHz, code 0 | at least 20.0 dB | 38.5 | 26.4 | 25.6 | 41.8 | transistors, attenuator extracted | met on the schematic |
| tia_pm: transimpedance loop phase margin, worst attenuator state | at least 45.0 deg | 66.1 | 72.5 | 79.0 | 57.5 | transistors, attenuator extracted | met on the schematic |
| cmp_noise: comparator input noise, an estimate from .noise | none (printed) | 84.1 | 59.4 | 86.1 | 115 | transistors, attenuator extracted | measured on the schematic (stretch) |
| model: model against transistors, codes 0 to 127 | at most 0.2 dB | 0.103 |  |  |  | model against transistors | met on the schematic |
| logic_bench: self-checking controller bench around the model | at most 0 | 0 |  |  |  | model and RTL in Icarus | met |
| logic_reset: unknown controller outputs after reset | at most 0 | 0 |  |  |  | model and RTL in Icarus | met |
| flow_drc: routed controller, violations | at most 0 | 0 |  |  |  | routed netlist | met |
| flow_setup: controller setup slack, worst of slow and fast, 5% derate | at least 0 ns | 15.7 |  |  |  | routed netlist | met |
| flow_hold: controller hold slack, worst of slow and fast, 5% derate | at least 0 ns | 0.214 |  |  |  | routed netlist | met |
| err_192_223: error on codes 192 to 223 | at most 1.0 dB | 0.0437 | 0.0603 | 0.108 | 0.0284 | transistors, attenuator extracted | met on the schematic |
| monotonic: codes 0 to 255 whose level is not below the code before's, or that have no finite error | at most 0 | 0 | 0 | 0 | 0 | transistors, attenuator extracted | met on the schematic |
| trim_dnl: trim DAC step error, largest over the 127 steps, mismatch | at most 0.2 LSB | 0.0287 to 0.0726 (4 runs) | 0.0331 to 0.0835 (4 runs) | 0.0250 to 0.0629 (4 runs) | 0.0262 to 0.0662 (4 runs) | transistors, attenuator extracted | met on the schematic |
| click: code, mute and recal steps, largest excursion outside the band between the old and the new level or against the step | at most 7.5 mV | 5.23 | 4.57 | 5.30 | 5.98 | transistors, attenuator extracted | met on the schematic |
| recal_offset: output offset after recal, following a supply fall from 1.8 V to 1.62 V after calibration | at least -2.0 mV, at most 2.0 mV | 0.564 |  | 0.133 |  | transistors, attenuator extracted | met on the schematic |
| cell_rho: each cell's division alone against its ideal rho, extracted attenuator, the model's rho_k | at most 0.1 dB | 0.0216 | 0.0179 | 0.0274 | 0.0224 | extracted attenuator alone | met |

Attenuator alone, drawn:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Figure from | Status |
|---|---|---|---|---|---|---|---|
| divide_0_63: ladder division on codes 0 to 63, extracted attenuator alone | at most 0.3 dB | 0.0315 | 0.0265 | 0.0330 | 0.0306 | extracted | met |

Planted faults, each a patch applied to a copy of the project:

| Fault | Status | How it was caught |
|---|---|---|
| b5_unit_long | pass | caught by spec:cell_rho: 1.84928 dB (at most 0.1) at ss_hot |
| mean_truncates | pass | caught by spec:logic_bench: 67 (at most 0) at tt |
| b4_unit_short | pass | caught by spec:err_0_63: 1.0418 dB (at most 0.3) at tt |
| b4_unit_strap_off_lvs | pass | caught by lvs:attenuator: 287 nets in the layout, 285 in the schematic |
| b4_unit_strap_off_divide | pass | caught by spec:divide_0_63: 2.52822 dB (at most 0.3) at ss_hot |
<!-- results end -->

<!-- figures: written by tcl/results.tcl from one whole signoff run; do not edit by hand -->
Figures that no row holds, from the nominal runs of run S, `bash .ci/run` in a fresh clone with an empty HOME on commit 6076fab (1721 s wall and 192 CPU-minutes of user time on 8 cores, with two recal simulations beside it on the machine for its first 18 minutes), with the attenuator extracted:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| error on codes 224 to 255 (dB) | 0.154 | 0.197 | 0.328 | 0.102 |
| error on codes 192 to 255 (dB) | 0.154 | 0.197 | 0.328 | 0.102 |
| out at code 0 (V) | 1.36 | 1.44 | 1.49 | 1.28 |
| offset before calibration (mV) | -4.52 | -4.29 | -4.61 | -4.72 |
| code 0 to 32, code to select edge (us) | 0.404 | 0.404 | 0.404 | 0.404 |
| code 0 to 32, select edge to 0.1 dB (us) | 0.369 | 0.389 | 0.423 | 0.317 |
| largest distance of out from 0.6 V, en to ready (mV) | 599 | 600 | 598 | 529 |
| largest distance of out from 0.6 V, 2 us after en falls (mV) | 594 | 585 | 593 | 595 |
| click bench, largest excursion outside a step's band (mV) | 1.78 | 4.54 | 3.66 | 1.87 |
| click bench, largest move against a step (mV) | 5.23 | 4.57 | 5.30 | 5.98 |
| click bench, largest impulse outside a band (nV s) | 1.22 | 1.31 | 1.14 | 2.24 |
| click bench, recal while a code plays, to the muted level (mV) | 0.254 | 0.570 | 0.594 | 0.420 |
| click bench, worst step | 1 to 2 | 31 to 32 | 2 to 3 | 1 to 2 |
<!-- figures end -->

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
Fitted at tt in run S, `bash .ci/run` in a fresh clone with an empty HOME on commit 6076fab (1721 s wall and 192 CPU-minutes of user time on 8 cores, with two recal simulations beside it on the machine for its first 18 minutes):

| Parameter | Value |
|---|---|
| rho_1 | 0.96361 |
| rho_2 | 0.929866 |
| rho_3 | 0.864042 |
| rho_4 | 0.748058 |
| rho_5 | 0.561494 |
| rho_6 | 0.315442 |
| rho_7 | 0.0999972 |
| rho_8 | 0.0100038 |
| full_scale_v | 0.763289 |
| offset_before_mv | -4.51787 |
| trim_lsb_mv | 1.01739 |
| tau_ns | 62.9635 |
| cmp_offset_mv | -0.125 |
| model_trim_code | 59 |
| model_offset_after_mv | 0.569080 |
| agree_db | 0.1030 |

The model agrees with the transistor sweep within 0.1030 dB over codes 0 to 127, worst at code 127.
<!-- model end -->

## Mismatch spread

`make sweep-full` sweeps codes 0 to 255 at every corner over 25 mismatch samples and records the result in doc/sweep_full.md. The last run, on commit 72fc036 (with the muted current's return of R17, before the attenuator was redrawn for its wiring), took 27 minutes with 5 jobs on 8 cores. Every sample met err_0_63 and err_0_127 at every corner (worst 0.201 and 0.304 dB, at ss_cold), and in no sample did codes 0 to 191 fall out of order.

Below code 128 the level is at least 7.6 mV, and the spread of each cell's ratio sets the error. Deeper, the amplifier's input offset sets it. The offset drives a current of about Vos/(1.1 R) from sum through the ladder's top cell, and the calibration nulls that current at the mute network, whose top cell is cell 7. Codes 128 to 255 end in cell 8, whose termination and shunt units mismatch those of cell 7, so the offset current changes by up to a few percent and moves out by a nearly fixed amount. In sample 70007 at tt the offset was 1.18 mV, the current changed by 18 nA (2.5%) and out by 138 uV, which is -1.7 dB at code 191, -7.3 dB at code 223 and more than the whole level from code 239 up. That sample missed the stretch row err_128_191 at ss_cold (-2.44 dB at code 191), and 4 to 8 samples a corner missed 1 dB on codes 192 to 223, where the project's row err_192_223 holds only the nominal sweep. The nominal sweep, which has no offset, meets 1 dB on codes 192 to 223 and is monotonic over all 256 codes at every corner.

## Calibration over mismatch

<!-- record: written by tcl/results.tcl from the calibration record; do not edit by hand -->
The calibration record (doc/cal_record.md, `make cal-record` with seed 11) runs the controller and the model through 1000 enables at each corner, with the offsets before calibration and of the comparator drawn from the block testbenches' mismatch samples:

| Corner | Samples | Offset before, mean and sigma (mV) | Comparator offset, mean and sigma (mV) | Trim step (mV) | Comparator noise (uV rms) | Residual mean (mV) | Residual sigma (mV) | Least (mV) | Greatest (mV) | Beyond 2 mV |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 | -4.93, 5.47 | 0.38, 3.41 | 1.017 | 84 | +0.263 | 0.329 | -0.509 | +1.012 | 0 of 1000 |
| ss_cold | 20 | -4.71, 4.74 | 0.31, 3.30 | 1.096 | 59 | +0.277 | 0.360 | -0.533 | +1.082 | 0 of 1000 |
| ss_hot | 20 | -4.83, 3.62 | 0.44, 3.53 | 1.180 | 86 | +0.301 | 0.394 | -0.625 | +1.221 | 0 of 1000 |
| ff_hot | 20 | -5.04, 5.21 | 0.51, 3.77 | 0.906 | 115 | +0.222 | 0.308 | -0.517 | +0.980 | 0 of 1000 |
<!-- record end -->

## Controller implementation

<!-- flow: written by tcl/results.tcl from the flow testbench; do not edit by hand -->
The controller is taken through the stock OpenROAD flow on sky130hd by flow/run.tcl, with a 1 MHz clock, and timed in OpenSTA one corner at a time at ss_n40C_1v60 and ff_n40C_1v95 with a 5% derate and the flow's extracted parasitics. The flow's own LVS is left out, because it fails as installed on the platform's netlist of conb_1. In run S, `bash .ci/run` in a fresh clone with an empty HOME on commit 6076fab (1721 s wall and 192 CPU-minutes of user time on 8 cores, with two recal simulations beside it on the machine for its first 18 minutes):

| Figure | Value |
|---|---|
| route violations | 0 |
| setup and hold slack, slow (ns) | 15.689 and 0.713 |
| setup and hold slack, fast (ns) | 18.668 and 0.214 |
<!-- flow end -->

## Plots

The plots are drawn by `make plots RUNS=build/signoff/duffel/spec` (tcl/plots.tcl with gnuplot, and layout/render.py in KLayout) from the nominal runs, without mismatch and with the extracted attenuator, of a whole sign-off run. The pictures below were drawn from run R (commit e5a2962), before the muted current was returned through the attenuator's rail port, so the error plot shows codes 128 to 191 falling to -0.7 dB, which the present design does not do, and they have not been drawn again. The steps are those of the click testbench's CI sequence, at tt and at ff_hot, the corner of the largest click. The layout picture shows the 3 by 0.5 um unit.

![Error per code at the four corners](plots/error_corners.png)

The error per code comes from the sweep, which reached code 191 in run R. A nominal sweep now holds every code from 0 to 255, and the plot is not yet redrawn from one.

![Enable, calibration and code steps at typical](plots/cal_tt.png)

![Code and mute steps at typical](plots/steps_tt.png)

![Code and mute steps at ff_hot](plots/steps_ff_hot.png)

The calibration waveform comes from the cal deck. The step panels come from the click testbench at tt and at the corner of its largest click, and show the eight steps with the largest click at that corner. Each panel's title gives that step's click, the larger of its excursion outside the band between its old and new level and its move against the step.

![Supply rejection at code 0](plots/psrr.png)

The supply rejection comes from `signoff sim signoff/duffel.toml psrr --corner tt,ss_cold,ss_hot,ff_hot --samples 0`, and the dots mark psrr_db at 1 MHz.

![Transimpedance loop gain and phase](plots/loop.png)

The loop gain and phase at code 0 and in the mute network come from `signoff sim signoff/duffel.toml loop --corner tt,ss_cold,ss_hot,ff_hot --samples 0`.

![Attenuator layout](plots/attenuator_layout.png)

The layout is rendered from the GDS of `make layout`.

## Known limitations

A code change takes up to 20 falling edges, because the select gates ramp at a fixed current. Codes written faster than that are taken up one change at a time, and the click figures hold for a code written after the previous change has ended.

The model has one settling time constant and no select edges, so it settles a code step faster than the transistors do, and it holds the offset left by the trim at every code, where the transistors' offset changes a little with the ladder's resistance seen from sum.
