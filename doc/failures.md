# Design failures

Each failure met while building the design, with its cause and the fix.

## Ladder division off by 0.5 dB at code 127 in a block bench
A first DC bench of the attenuator held sum at 0.6 V from its own source while the dump rail was fed through the rail's 1 Ohm of wiring. The codes from 64 up read about 66 nA too much current at sum, which is 0.54 dB at code 127 and 17 dB at code 255 at tt, and looked like a fault of the triode ladder. The cause was the bench: the 0.1 mV drop on the dump wiring drives a current through the termination that has nothing to do with the division. The bench now references sum to the dump sense, as the TIA does, and the ladder's error fell to 0.035 dB or less over all codes at the four corners.

## Driver parameter named ln
The skew driver first took its NMOS length as a subcircuit parameter named ln, which ngspice reads as the natural logarithm, so every driver failed to expand. The parameters are now pwidth, nwidth and nlength.

## Command bench without the simulator settings of signoff
The sweep bench first ran ngspice from the project's root, where no .spiceinit with model checks off is found. Parsing the netlist took 36 s instead of 6 s. The bench now writes the same settings that signoff gives its own decks into its run folder and runs ngspice there.

## Kit cells of the core missing from the sweep netlist
The netlist that signoff hands to a command bench holds the listed blocks and the kit cells inside them, but not the kit cells of duffel_core (its buffers, NOR gate and driver inverters). The sweep bench now copies those cells from the kit's SPICE library.

## Controller ports wider than 32 bits in d_cosim
The co-simulation wrapper first had one 56-bit output. ngspice's d_cosim passes at most 32 bits a port, and the simulation hung once a bit above 24 went high. The wrapper now has two 28-bit outputs.

## Double clock edges through the input bridge
With different low and high thresholds on the adc_bridge, the unknown state between them reached Icarus as a second rising edge, and the controller ran at twice the clock rate. The bridge now has one threshold at half the supply.

## Mirror output cascode one tenth of its width
The 100 uA output cascode of the sink mirror was first written w 16 with nf 10, the same total width as the 10 uA input cascode. The kit's w is the total width, so the cascode starved its ten output units and only about 74 uA reached n0. The cascode is now w 160.

## Transimpedance gain step at ff_hot
With the first two-stage op-amp, err_0_63 was 0.31 dB at ff_hot (limit 0.3) and err_0_127 0.34 dB, against 0.02 dB with an ideal amplifier in the same deck. The noise gain of the TIA is 1 at code 0, where the ladder looks like a current source, and about 7.8 from code 64 up, so a finite open-loop gain A gives a gain step of about 59/A dB between code 0 and the attenuated codes. The second stage drives Rf into the virtual ground, so its own gain is only about gm2 times 6.5 kOhm, and the whole amplifier reached 44 to 63 dB. The first stage is now a folded cascode, which gives at least 74 dB at every corner and output level, and err_0_63 fell to 0.02 dB at ff_hot.

## Wrong mute network in the loop bench
The loop bench first set the mute network with every cell fed from n0 (selects 0, 1, 3, 6, 10, 15, 21) instead of the chain of cells 1 to 7 (selects 0, 2, 5, 9, 14, 20, 27 and 43), because the select list it was written from was wrong. The bench now sets the chain, as the controller's decode does.

## Code 127 applied as code 31 in the cal deck
The cal deck first dropped code bit 5 at the start of the code-127 window and never raised bit 6, so the window ran code 31 and err_127 read 30 dB. Bits 0 to 6 are now high through the window.

## Reference source forced to 60 V
The cal deck first fed iref from an ideal 10 uA source. During the supply ramp with en low the mirror conducts nothing, and the source drove iref to 60 V. The reference is now a source with the compliance of a real one, which stops at the supply.

## Comparisons read as redirections
In the control language, `if top0 > v0 + band0` and `let x = (a > b)` were read as output redirections and the deck stopped with "ambiguous output redirect". The decks use gt and lt.

## Operating points of the whole circuit
Every operating point of duffel_core needs dynamic gmin stepping, 450 to 700 Newton iterations, whatever the starting point, node sets, shunt resistance or solver options, and the trim DAC doubles the cost of each iteration. A sweep of 264 operating points took 15 minutes on one core, and 36 sweeps per sign-off did not fit the CI budget. The sweep now finds the trim by operating points and then steps the codes in one transient (0.3 us a code, read at the end of each dwell), which takes about 8 minutes at tt. Under signoff it stops at code 191, the last code that a row reads; make typ runs to 255.

## Simulator notes inside figure lines
ngspice writes its notes to standard error and its echo lines to standard output, and with both in one file a note could land in the middle of a figure line ("v_code_81 is 0.6302Note: Starting dynamic gmin stepping"). The sweep bench keeps the two streams in separate files and checks both.

## Cal deck at the slow corners
At ss_hot and ss_cold the cal deck stops before its transient starts: the operating point at t = 0, with the supply ramp at 0 V, reports a singular matrix on the trim DAC's bias node, a gate line of 75 diode-connected units that nothing drives while the supply is off. Gmin stepping, source stepping and the transient operating point all fail. A shunt of 1 TOhm on every node did not help. The same deck runs at tt and ff_hot. The failing level was found with short transients of the whole cal deck: at ss_hot the operating point fails with the ramp starting at 0.1 V and 0.2 V, converges at 0.25 V after singular-matrix warnings on the gate line, and converges cleanly at 0.3 V. At ss_cold it fails only at exactly 0 V, on inner nodes of a kit buffer. The ramp now starts at 0.3 V, where every device is still far below threshold and en holds the controller in reset. With it, `signoff sim signoff/duffel.toml cal -j 8` at all four corners (4 mismatch samples each for offset_after) met every cal row: offset_after from -0.14 to 0.92 mV, enable at most 25.05 us, step at most 0.754 us, func at most 0.118 dB.

## Layout cell named after its folder
The first attenuator GDS held one top cell named after the full path of build/layout/attenuator, because Magic's save command renames a cell to the path that it is given, and signoff found no cell attenuator in it. The layout script now changes to the output folder and saves the cell by its own name.

## Stale attenuator GDS after a script error
Magic reports an error in its batch script and still exits with 0, so an error in the layout script left the previous GDS in place and make went on with it. The make rule now deletes the GDS before Magic runs and fails when no new one is written.

## Code steps with nanosecond select edges
The first skewed drivers made within 1 ns and broke within about 3 ns. In the cal deck at tt (`signoff sim signoff/duffel.toml cal --corner tt --samples 0`) the 127 to 0 step dipped to 0.51 V within 7 ns and then overshot its level by 132 mV. The breaking gates threw their channel charge onto the ladder, so n0 fell to 0.03 V and n1 to -0.2 V, sum fell by 0.3 V, out followed it through the feedback capacitor, and the loop overshot on recovery. Every driver was then starved to a make of about 15 ns and a break of about 80 ns to 1.2 V, with MIM padding on the light gates of cell 4, the termination and the steering. With these drivers, in the same deck at tt, the mute, 0, 32, 127, 0 and mute steps stayed within 5.8 mV of their bands, but click_mv read 113 mV, on the step from code 1 to code 2 (92 mV from 0 to 1). On 0 to 1 the 28 units of a1 make against one unit of t0, and on 1 to 2 the 58 units of a2 make while a1 breaks. The net channel charge, about 1 pC, is drawn from sum and returns through Rf, so the dip's area is fixed near 7 to 10 nV s and the edges set only its spread.

## Odd-to-even steps with slower wide cells
The drivers of cells 1, 2, 3 and 5, which carry the widest a elements, were made three to four times slower, and the terminations behind them were padded to 2 pF so that they still break after their chain. With 20 um nfets in those drivers the cal deck at tt read 51 mV on 1 to 2 and 47 mV on 0 to 1, but the same nfets made the operating point at ss_cold singular in a short transient of duffel_core, so they stop at 16 um. With them the cal deck at tt read 47 mV on 0 to 1 and 46 mV on 1 to 2, with impulses of 6.9 and 5.9 nV s, and the other steps stayed within 4.6 mV. This is the design kept. At the four corners (`signoff sim signoff/duffel.toml cal --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4`) click_mv read 47, 27, 33 and 83 mV at tt, ss_cold, ss_hot and ff_hot, always on 0 to 1 or 1 to 2. At ff_hot the 0 to mute step also reached 13 mV, in a bump about 70 ns after the falling edge whose cause has not been traced.

## Odd-to-even steps with padded wide cells
The gates of cells 1, 2, 3 and 5 were then padded with MIM capacitors equal to their own load, which halves their edge rates again. In the cal deck at tt click_mv fell only to 42 mV on 1 to 2, while the 127 to 0 and 0 to mute steps rose to 9.1 and 15.6 mV. The code-0 level after 127 was still 8 mV short 0.55 us after the falling edge, because the old chain took longer to leave. The padding was removed. A bound of 7.5 mV on these steps needs less net charge at sum, since 7 nV s spread evenly over the 0.6 us that a step has after its falling edge still gives 12 mV. That is a change in the attenuator (for example compensating dummy devices), not in the drivers.

## Dummy gates that share charge with the a elements
Compensating dummies were tried on n0 for cells 1 and 2, each a MOS capacitor of the cell's own a units (28 and 58) whose gate is high while the cell is off. The trials ran in a short deck of duffel_core at tt with the schematic attenuator, the selects driven from sources through 100 Ohm and the trim held at code 59, the code that the cal deck found. Without dummies that deck reads 47 mV on 0 to 1 and 47 mV on 1 to 2 (49.8 and 47.3 mV with the extracted attenuator), against 49.7 and 47.6 mV in the cal deck at tt (`signoff sim signoff/duffel.toml cal --corner tt --samples 0`). It also read 97 mV on 2 to 3, a step that the cal deck did not take. The cal deck now ends with that step, and at tt it reads 101 mV and 12 nV s there, so click_mv is 101 mV.

With an ideal source on the gate of the a1 dummy, mirrored about the a1 threshold (vdd + 0.95 V - v(g0), held at vdd below it), 0 to 1 fell to 11.3 mV. The mirror at 1.05 V gave 21.8 mV and at 0.85 V 24.3 mV, and a plain complement (vdd - v(g0)) gave 136 mV, because the dummy then gives back its charge before a1 has a channel. So even an ideal mirrored drive of a dummy on n0 left 11 mV. The remainder probably comes from n1, which falls from the rail to the level of n0 when cell 1 turns on, and from the charge that a1 forms in moderate inversion.

In the circuit that was built, each changing gate of a cell and the cell's dummy were first joined through a transmission gate for 50 to 250 ns, so that the charge one gate takes is given by the other, and then their own drivers finished the swing. The best of eleven variants read 18 mV on 0 to 1 but 59 mV on 1 to 2, and in the other ten the worse of these two steps read 70 to 134 mV. Joining the gates shares gate charge, not channel charge. A making a element first takes its depletion charge from the dummy's channel, and that reaches sum as a rise of 50 mV or more. A pull-up on the rising gate during the sharing moved this rise but did not remove it. The drivers were left as they were.

## Sweep read before the loop settled
The sweep of "Operating points of the whole circuit" read each code 0.3 us after its change, but a select change kicks sum by several millivolts and the transimpedance loop recovers with a time constant of about 130 ns. At high codes, where out is only a millivolt above the muted level, the reading was still 50 to 60 uV low: code 184 read -1.43 dB against -0.89 dB by operating point. A `.dc` sweep of the trim code, with each bit a function of the swept value, needed gmin stepping at every point (63,000 iterations for 128 points), because an open series element leaves inner nodes that only capacitance holds. The codes are now stepped in one transient in backward Euler (gear of order 1, truncation test off) with steps up to the 2.5 us dwell, so each code reaches its operating point within a few steps. At tt it agreed with operating points within 0.001 dB at codes 0, 32, 63, 64, 127, 128 and 191 (`make typ`, then `make sweep-agree`), and codes 0 to 191 took about 110 s of one thread.

## Trim search at pauses inside the sweep's transient
To save the operating points of the trim search, the search first ran inside the sweep's transient: the run paused every 3 us, a trial bit was altered, and the output at the pause decided it. At tt every run passed, but in the first `make sweep-full` 12 of 25 samples at ss_cold and 21 of 25 at ss_hot stopped with "timestep too small", either just after an altered bit or hundreds of microseconds later, 0.06 to 0.42 us after a code change, with singular-matrix warnings at the trim DAC's gate line. Raising itl4 to 40, gear of order 2, or a 1 us step limit moved the failures but did not remove them. The same code steps in a transient that starts from the found trim, with no source altered inside it, ran through. The search is back to operating points before the transient, which costs about 20 s a run. Three of four failing samples then ran through, but ss_hot sample 70003 still stopped 0.42 us after the change to code 20, and its readings before the stop were already wrong: code 18 read 0.995 V, where a run with 0.2 us steps reads 1.070 V (the ideal level is 1.067 V). Backward Euler with microsecond steps can land in a false DC state, about 70 mV low, which is the size of the trim DAC's current with its gate line off. The steps are now held to 0.2 us, which costs about three times the time of the 2.5 us steps, and a stop fails the sweep instead of being started again. In the fresh-clone CI run on that commit, the nominal run and sample 1 at ss_cold still stopped, at 28.06 us and at another code change, and a copy of the nominal deck stopped at 43.06 us when run again, so the stop does not repeat exactly. The same deck with the truncation error test kept ran past both points, but a whole run then took over 20 minutes under the load of CI, which would have taken CI past two hours. The test is off again, and a run that stops is started again from an operating point three codes before the first code that it did not read, because the codes just before a stop can already be off. A second stop at the same place fails the sweep. The sweep's budget of 2 minutes and CI's 30 minutes are still missed.

## Bit-6 switch of the trim DAC out of headroom at ss_cold
The trim DAC's unit groups were written as one device set each with m and mult, to cut the transient's cost. Over 6 mismatch samples at ss_cold (`signoff sim signoff/duffel.toml trim --corner tt,ss_cold --samples 6 -j 6`) sample 3 read a step error of 0.53 LSB and an integral error of 2.0 LSB, and every step above code 64 came out shorter than the one before. At code 127 the node between bit 6's cascode and its switch sat at 1.37 V against 0.61 V at sum. The 1 um switch passes bit 6's 8.5 uA with a gate of 1.62 V and its source at 0.6 V, so its overdrive is about 0.15 V, and the draw of that sample pushed the cascode into triode. The same switch was in the unit-by-unit netlist, whose four samples at ss_cold had simply not drawn such a case. The switches now grow with their bit from bit 3 up, to 16 um for bit 6, and 12 samples at each of the four corners read at most 0.083 LSB.

## A restart that repeated its deck
In `make sweep-full` on commit be04141, 14 of the 25 samples at ss_cold stopped with a timestep too small at least once and ran on after a restart, but sample 70013 stopped at 5.63 us, in the edge from code 0 to code 1, with the matrix singular. The restart went back three codes, which was code 0 and the trim search again, so it ran the same deck, stopped at the same time, and failed the sweep. A restart now always begins past the first code of the run that stopped. With that rule the same sample (its header and netlist from that run) started again at code 1 and at code 126 and read err_0_63 0.058 dB and err_0_127 0.107 dB, with errors of -0.0008, +0.0035 and -0.0003 dB at codes 1 to 3.

## Model testbench deck written over its own netlist
The model testbench first wrote each block deck into its run folder under the deck's own name. The netlist that signoff hands to a command bench is also named cells.spice in that folder, so the cells deck replaced the netlist with a file that included itself, and ngspice stopped reading in an endless include. The decks are now written as block_NAME.spice, and the testbench fails when a deck's path equals the netlist's.

## Comparator offset read from a crossing
The comparator's offset was first taken where its output q crossed half the supply on a slow input ramp. At tt without mismatch this gave 15.9 mV, because q glitches through the threshold during the first decisions while both latch nodes rise together. The decision is now read from the buffered output at the end of each decision, 50 ns before the next rising clock edge, and the first high decision sets the offset. At tt without mismatch the model testbench (`make model`) then read -0.125 mV, one step of the ramp.

## Model parameters read as strings in Icarus
The model first read its parameter file with $fscanf into a SystemVerilog string, which Icarus 13 leaves empty, so the first comparison of a parameter name stopped vvp with an operand width mismatch. The name is now read into a 16-character vector.

## Recal testbench singular at ss_cold with logic levels on the supply
The recal testbench first scaled every logic level, from the host and from the controller's bridges, with the supply, so that the levels followed it through the ramp and the fall. At ss_cold the operating point at t = 0, with the supply and every logic high at 0.3 V, failed in dynamic gmin stepping, true gmin stepping and source stepping, with singular-matrix warnings on the body node of the amplifier's input pair. With the highs held at 1.8 V the same operating point converged at ss_cold and ss_hot. The logic levels now stay at 1.8 V, so after the fall they are 0.18 V above the supply. Each of them drives only the gate of a kit cell.

## Controller flow under make test
The flow testbench ran the stock flow's makefile from within signoff, which `make test` starts under `make -j2 -Otarget`. The flow's make inherited the job server and flags, and in the fresh-clone run on commit 212e48b it stopped at once with no rule for its floorplan's constraint file, so the three flow rows had no figure. By hand the same script had passed. flow/run.tcl now clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it starts the flow, and `make -j2 -Otarget flow` then gave the same figures as by hand.

## Clicks of the whole transition set
A short deck of duffel_core with the schematic attenuator, the selects driven from sources and the trim at code 64 took code steps that the cal deck never took. With the unit of 6 by 1 um and the skewed drivers it read, at tt, 107 mV on 4 to 7, 104 mV on 32 to 31, 97 mV on 2 to 3, 81 mV on 8 to 15 and 51 mV on 15 to 16 (largest excursion outside the band or against the step). The fixes below were tried in that deck, each at tt unless named, before the design was built.

- **Unit of 3 by 0.5 um, drivers unchanged.** The channel charge falls by four, and the impulses fell by four to eight (32 to 31 from 15.7 to 4.2 nV s), but the worst step still read 65 mV (32 to 31) and 40 mV (2 to 3). The same drivers moved the four times lighter gates four times faster, so the peak current fell by only two.
- **Edges of 1 to 2 us on every select, make and break at once.** 0 to 1 read 731 mV and 3 to 4 read 598 mV. The old termination or entry broke before the new path had formed, so the ladder's current lost its way to sum and out fell to the muted level. Slow edges need the make and the break to be sequenced.
- **Four stages with 1 us ramps.** New series elements and terminations first, then the new entry, the old entry and the rest of the old path, 1 us apart. Outside the band at most 16 mV, but steps reversed by up to 33 mV (2 to 3), from the charge of the 58-unit a2 elements within 1 us and from a new termination made on a path that already hung from an active node.
- **Six stages, ramps of 60 ns a unit.** The stages make the new terminations apart from the new series elements and break them in the reverse order. At tt 7 to 8 still read 8.1 mV outside the band and 11.4 mV at ss_cold, when the 4-unit entry a4_0 made in 0.24 us and pulled its idle node n4 from the rail to n0. 32 to 127 reversed by 15.6 mV while terminations were made after the series elements. Making terminations first removed the reversal (0.4 mV), and entries slowed to 1 us brought 7 to 8 to 4.2 mV.

The design built from these is the six-stage sequence in the controller, ramp drivers that move every gate line at 0.5 uA (the channel current then stays near 0.35 uA whatever the element's width), pads on the narrow entries a4_0, a7_0 and a8_0, and the unit of 3 by 0.5 um. a6_0, t0 and t6 keep their skewed drivers, so the step from 0 to 32 still changes on one edge. In the same deck, with its selects staged by sources 4 us apart, it read at most 5.3 mV at tt and 6.1 mV at ff_hot over 14 steps.

## Clicks that only the controller and the extraction showed
The first click testbench run with the controller and the extracted attenuator (40 steps at tt, `signoff sim signoff/duffel.toml click --corner tt --samples 0` on commit 7dc2650) read at most 5 mV on most steps, but 67.7 mV on 0 to mute and on recal, 9.7 mV on 2 to mute and 7.0 mV on 31 to 32. A transient with a 50 ns step limit instead of 10 ns gave the same figures within 0.1 mV in 15 instead of 23 minutes, so the testbench now takes 50 ns.

- **Mute rang.** The steer moved the 100 uA between the ladder and dump in about 25 ns, and out fell by 0.76 V and rang back up by 65 mV in the amplifier's loop. The steer's gates now ramp at the ramp current and cross halfway in about 2 us, and the controller holds a cycle after each steer move. In a short run of the same testbench the mute and recal steps then read 1.6 to 3.9 mV.
- **31 to 32 through the layout's coupling.** The schematic read 0.3 mV on this step, the extraction 6.5 mV. The select track of t6 runs 9 fF from those of t5 and t7, and a ramp driver at rest holds its line through about 250 kOhm, so the 25 ns make of t6 lifted the gate of the conducting t5 by about 0.16 V. The terminations other than t0 and t6 are padded to 0.5 pF, and the step read 3.1 mV in the short deck with the extraction.
- **32 to 0 on one edge.** Made in 25 ns, t0 pulled out 7.3 mV below its old level. Only the step from 0 to 32 must settle within a microsecond, so the step back now goes through the stages, t0 makes at the ramp current and a6_0 breaks at it, and in the short deck 32 to 0 read 0.2 mV while 0 to 32 still settled 0.36 us after its select edge.
- **Enable with a slow first code.** With unmute after the last stage, the first code after ready took up to 20 falling edges, which with the 25 cycles of calibration would have passed the 40 us of the enable row for codes such as 18. Unmute then moved the steer as soon as the old entry had broken, at most 12 falling edges after the code.
- **Muted output moved by the network.** With a mismatch sample whose offset before calibration was 2.4 mV (`DUFFEL_CLICK_SEQUENCE="0 recal"`, `--samples 2 --seed 3`, sample 30001 at tt), mute to 0 read 4.9 mV with 13.7 nV s and recal 7.7 mV with 14.2 nV s, against 1.3 and 1.6 mV without mismatch. The network changed behind the steer, and the muted output moved with the share of the amplifier's offset that the ladder's resistance sets (DR2). Mute now steps to the mute network while the code still plays and steers after it, and unmute steers first at the mute network and then steps to the code, so the muted output always sees the network it was calibrated at. The first code after enable then has its level at most 13 falling edges after ready.

## Clicks at the slow corners and the sweep over mismatch
The click testbench at the four corners (`signoff sim signoff/duffel.toml click --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4` on commit c7e0cae) read 6.1 mV at tt (recal, whose window ends while the steer still ramps), 5.9 mV at ff_hot (1 to 2), 21.7 mV at ss_hot and 120 mV at ss_cold, both on 15 to 16. At ss_cold 3 to 4 also read 52 mV and 2 to 1 20 mV. Each of these steps swaps the entry a1 for another wide entry, or back. The cause was traced afterwards (next section).

`make sweep-full` on the same circuit (seed 7, 25 samples a corner) met every row at tt and ff_hot, but at ss_hot 6 of 25 samples missed err_0_63 (up to 14.5 dB) and 8 missed err_0_127 (up to 30 dB), and at ss_cold one sample read 1.02 dB on err_0_127. The sweep's transient stopped with a timestep too small several times in each of those samples, and the codes near each restart read wrong (sample 70020 at ss_hot stopped five times). The four-times-lighter gates and the ramp drivers' current sources have made the sweep's backward-Euler transient stop far more often at the slow corners. A grouped code order with shorter dwells was tried at tt and read err_0_63 0.091 dB against 0.032 dB in code order, so it was dropped.

## Controller lost in a clone path with capitals
The fresh-clone CI run on commit 6b2475e in /work/ciP read err_steps 18 dB and an offset after calibration of 8.5 mV in the cal deck, and 0.0001 mV on every step of the click testbench. ngspice lower-cased the path of the co-simulated controller in the d_cosim model's sim_args, so Icarus found no file at /work/cip/..., the controller never ran, and the selects stayed low while the run went on. The log holds only a warning of mismatched port counts, which no check reads. CI was run again in a clone at a lower-case path. The click and cal benches now build their controller into the run folder and name it there without a path, and a log that holds the warning fails (deck::check_log). The recal deck, a plain deck run by signoff, still names the controller as $ROOT/build/rtl/duffel_ctrl.vvp, so a clone whose path has capitals lost it there: its measures then found nothing and the row recal_offset failed. signoff 1.6c links that file into the run folder and names the link (./cosimN in the run's deck), and in a clone at /work/CapTest on commit b3c8987 the recal bench ran at tt and met its row at 0.628 mV, as in a lower-case path.

## Cal deck shorter than the controller's holds
The rerun of CI at a lower-case path (commit 6b2475e) read an offset after calibration of 8.5 to 9.3 mV and err_steps of 18 dB at tt, ss_cold and ss_hot. The cal deck's windows had been set before a6_0's break and the terminations were given holds. After the step from 0 to 32, a6_0's hold kept the controller busy for three more cycles, so the step to code 127 ended near 59 us, after the deck's window for code 127 and after its user mute. The mute then waited for that step, and the muted window still read the code-127 level. The deck now writes mute at 60.6 us, reads code 127 from 60.15 us and the muted output from 64.1 us, and ends at 66.6 us. At tt (`signoff sim signoff/duffel.toml cal --corner tt --samples 0`) it then read offset_after 0.63 mV, err_steps 0.060 dB, enable 29.7 us, step 0.77 us and idd 351 uA. The CI run was stopped before its end.

## Terminations too slow at the slow corners
The gate lines of the click testbench's steps were saved at ss_cold (sequence 0, 15, 16, 15, 3, 4 with `DUFFEL_CLICK_SEQUENCE`). On 15 to 16 out fell to 0.961 V from its band of 1.070 to 1.086 V, 0.8 us after the new entry a5_0 had begun to make, and on 15 to 3, which the whole set does not take, it fell by 325 mV. The new termination t5 (or t2) had started to make two edges before, as its stage asks, but its line of about 1 pF (the 0.5 pF pad, the track and the unit) moves at 0.48 V/us from the 0.5 uA of a ramp driver, and at ss_cold its gate stood at only 1.23 V, about 0.3 V above its threshold at n5, when a5_0 made. With the termination still weak, most of the current that the new entry drew from n5 came from dump through b5, not from sum. The same holds on 3 to 4, 2 to 1 and, in part, at ss_hot: every step whose new entry makes before a new termination is fully on. The holds were not wrong, the terminations' edges were too slow for them at the slow corners: at tt and ff_hot the gates had more overdrive at the same point of their ramps.

The terminations other than t0 and t6 first ramped at 2 uA both ways (ramp_driver with drive 4: current sources four times as wide as the bias diodes, behind the same minimum switches), and t0 made at 2 uA, so their lines swung in about 0.9 us. A termination is one unit, so its channel charge at that speed is about 25 nA at sum. Scaling the switches with the sources as well made the ss_cold transient of the click testbench stop at 6.2 us with a timestep too small at dump, with nothing moving, so the switches stay at the minimum. In the CI run on e23371a the cal deck of mismatch sample 3 at ss_cold then stopped the same way at 5.6 us, 2.5 us after en; it ran through with the terminations' sources or their sinks scaled alone, and not with both (the sample's deck cut at 8 us, `method=gear` and `trtol=1` did not help). The terminations now make at 2 uA and break at 0.5 uA: the make is what must end before the new entry, and the break is the last stage of a change, once no current flows through them. With the drivers kept, the same short sequence at ss_cold read 1.8 mV on 15 to 16, 4.7 mV on 15 to 3, 2.7 mV on 3 to 4 and 1.4 mV on 2 to 1 (`signoff sim signoff/duffel.toml click --corner ss_cold` with `DUFFEL_CLICK_SEQUENCE="0 15 16 15 3 4 2 1"`, in a copy of the tree with the drivers and controller of commit 5629a7c).

The recal step at tt read 6.1 mV, because the controller counted the mute as done one edge after the steer moved, and loaded the middle trim while the steer's 2 us ramp still let part of the ladder's current through. The steer was first held three edges after either move. The unmute after ready then took two edges more, so the first code's level came 2 us later (enable 31.7 us at tt) and the cal deck's code 32 came while the controller still stepped to code 0: its step read 1.68 us with 1.40 us of latency (`signoff sim signoff/duffel.toml cal --corner tt --samples 2` on commit 5629a7c's controller). It also took the datasheet's bound on the first code after ready from 13 to 15 falling edges, about 40 us after en. The steer is now held three edges after a move to dump and one after a move to the ladder, where the unmute's own stages follow.

## The CI run on commit e6c4acb
The first fresh-clone CI run of the staged design ended in SIGNOFF FAIL after 2253 s, with 252 CPU minutes:
- **flow.** The six-stage sequence and its holds grew the controller to 178 registers and about 1760 gates, 15000 um2 after synthesis, and global placement stopped at 175% utilisation of the 100 um core. The die is now 200 um square with a 180 um core (46%); the flow then met every row (setup slack 15.5 ns, hold 0.22 ns, `signoff sim signoff/duffel.toml flow`).
- **recal_offset.** The recal deck ended at 58 us, and after the longer holds its second ready came at about 57.5 us, so the window after it fell outside the run. The deck now ends at 62 us.
- **err_0_127 and the b4 fault.** A sweep at ss_hot (sample 5) and the b4 fault's sweep at ss_cold stopped with a timestep too small before they read code 0, which fails the run. The sweep drove the selects through the ramp drivers, whose edges of up to 3.6 us set its 4.5 us dwell and its small steps. The sweep now drives the analog path (duffel_path) at its gate lines with 20 ns edges and 1 us dwells, since a driver's output rests at a rail once its edge is over; at tt this read every code within 0.002 dB of a sweep with 2 us dwells, in 48 s of one thread for codes 0 to 191 instead of about 4.5 minutes. Against the old sweep through the drivers it first read up to 0.015 dB higher at codes 63 to 191, and `make sweep-agree` showed the same difference against operating points of the whole core at tt, so it was not settling. The gate lines stood at their 1.8 V sources while the b elements' gates, tied to vdd, stood 0.35 mV lower behind the fixture's 1 Ohm of supply; in the core the drivers rest at that same vdd. On an ideal supply the sweep agrees with the operating points within 0.0010 dB at codes 0, 32, 63, 64, 127, 128 and 191 (`make typ`, then `make sweep-agree`, at tt). In the CI run on e23371a, with the 1 Ohm still there, code 130 at ss_cold read +5.3 dB, alone among its neighbours (the stretch row err_128_191); the sweep on an ideal supply read it at -0.072 dB and err_128_191 0.58 dB there. Referencing the gate lines' sources to the vdd node instead left a tt sweep unfinished after 30 minutes, so that was dropped.
- **CPU.** The cal deck took about 3 CPU minutes a run, for 20 runs, and the click testbench about 24 a corner. The cal bench is now a command bench (bench/cal.tcl): a mismatch sample, which feeds only offset_after, holds the user's mute from power-up, reads the muted output a microsecond after ready and stops at 29 us. The click row in CI takes the steps of bench/click_sequence.txt, and the whole set is `make click-full` (doc/click_full.md).

## Click over the whole set after the fixes
`make click-full` on commit 5629a7c (terminations at 2 uA both ways, the steer held three edges after either move) read every one of the 41 steps within 7.5 mV at the four corners: at most 5.23 mV at tt and 5.98 mV at ff_hot (1 to 2), 5.30 mV at ss_hot (2 to 3) and 4.57 mV at ss_cold (31 to 32); 15 to 16 read 1.8 to 3.9 mV, and recal 0.7 to 2.0 mV. The rerun on commit a004d48 (terminations breaking at 0.5 uA, the steer held one edge after an unmute) read the same worst figures within 0.01 mV, and is the one in doc/click_full.md.

## Whole-circuit transients stopped at ss_cold
With the terminations' sources alone at 2 uA, the cal deck of mismatch sample 2 at ss_cold (`signoff sim signoff/duffel.toml cal --corner ss_cold --samples 4`) stopped with a timestep too small at 6.2 us, about 3 us after en, with every saved node (out, the ramp bias, the gate lines, the steer lines, n0, sum, dump, iref and the bias lines) moving slowly. Its deck ran through with gmin at 1e-11 (ten times the default) and with chgtol at 1e-15, and not with rshunt at 1e12, abstol at 1e-11, itl4 at 50 or gear integration. Both gave offset_after 0.27 mV; gmin took 160 s against 250 s. The cal, recal and click decks now set gmin to 1e-11. At 0.6 V that conductance carries 6 pA across a junction, against the 10 nA of the lowest level.

## make sweep-full on the path sweep
`make sweep-full` (seed 7, 25 samples a corner, codes 0 to 255) on the circuit of commit e388a75, run in a copy of the tree, met err_0_63 and err_0_127 in every sample at every corner (worst 0.218 and 0.277 dB, at ss_cold), with no transient stopped. The stretch row err_128_191 missed in one sample, 70007, at every corner (2.1 to 3.3 dB at code 191). doc/sweep_full.md holds the summary.

## Trim search in the sweep's transient read a muted level that had not settled
The trim search by eight operating points cost about 1000 Newton iterations each, as much as the 128 codes of a mismatch sample, so it moved into the sweep's transient again: the run pauses at the end of each slot, decides the trial bit from the last point and loads the next trial by alter. With 0.5 us slots, at ss_cold and ss_hot (nominal, `signoff sim signoff/duffel.toml sweep --corner ss_cold,ss_hot --samples 8`) every run went through and found the trim code of the operating points, but the muted level read 10 uV low (0.1456 against 0.1548 mV at ss_cold), and err_128_191, whose high codes stand less than a millivolt above the muted level, read 0.48 dB against 0.58 dB. After a trim change the muted output settles with a time constant of about 0.1 us, so 0.5 us left about 1% of the last trial's step. The slots are now 1 us and the code found is held 2 us before the muted level is read: the nominal runs at tt, ss_cold and ss_hot found the trim codes and muted levels (to the printed 0.01 uV) of the operating points, and at the four corners with their eight samples (`signoff sim signoff/duffel.toml sweep --samples 8`, 36 runs) err_0_63, err_0_127 and err_128_191, nominal and as ranges over the samples, equal those of run P, whose search took operating points, within 0.0001 dB, and no run stopped; the 36 runs took 28 minutes of ngspice on one thread each.

## CPU time of CI over budget
The fresh-clone CI run on commit 1c71d41 (the trim search already in the sweep's transient) took 1601 s wall and 180 CPU-minutes of user time on 8 cores, twice the 90 CPU-minutes that a 2-core machine finishes in. The run folders (first to last file written, under CI's load) show where it went: the cal bench 67 minutes over its 20 runs, the sweep 43 over 36, the click testbench 36 over 4, the recal deck 12 over 2 and the flow 9, with the attenuator's own configuration beside them on 2 jobs for about 11 minutes of wall time. A mismatch sample of the cal deck runs 29 us and took 160 to 230 s, nearly as long as a nominal 66.6 us run, because the calibration's search holds about three quarters of its timepoints. Alone at tt (tt_sample_1, two other runs beside it) it took 8177 accepted and 2149 rejected timepoints and 28050 Newton iterations in 162 s, about 5.8 ms an iteration, 4 ms of it in the devices of about 1500 transistors, 900 of them in the extracted attenuator. Each comparison cycle takes about 310 timepoints: 128 within 10 ns of the rising clock edge, where the trim bits switch and out moves by about 10 mV in 2 ns, and most of the rest at the comparator's decision.
- **Kept: the trim search inside the sweep's transient**, above.
- **Kept: the click run stops after the recal's window.** The CI sequence ends in recal, and the run went on through the whole new calibration to 156.5 us, which no step reads; it now stops at the load of the middle trim (113.5 us, plus 0.5 us), and tt read the same figures (5.232 mV, recal 0.254 mV).
- **Dropped: the divide bench as one transient.** With 200 ns dwells and 50 ns steps it took 15245 iterations and 52 s at tt, no faster than the 256 operating points (57 s), and 169 codes read more than 0.002 dB away from them (0.11 dB at code 252), so the dwells were too short to settle.
- **Dropped: dwells of 0.5 us for codes 0 to 127 in the sweep.** The 36 sweeps took 30% less CPU, but code 64 read 0.015 dB away from the 1 us dwells at tt, where the 1 us dwells agree with operating points within 0.001 dB.
- **Dropped: a 200 ns step limit on a cal sample.** 27760 iterations against 28050 and the same offset_after (0.4114 mV): the edges set the timepoints, not the limit.
- **Dropped: gear integration on a cal sample.** 34941 iterations against 28050 with the trapezoidal rule, the same offset_after.
- **Dropped: device bypass (option bypass=1) on the sweep.** The transient stopped with a timestep too small at 3.06 us, with the matrix singular at a gate line.

The rows that need these transients (offset_after over four samples at four corners, the cal rows at four corners, click at four, recal_offset at two) are locked, and their figures are taken at the project's tolerance, reltol 1e-4 (the click figure moved by 0.5% with reltol 1e-5 and 1 ns steps), which no attempt here loosened, so the budget stays missed. With both kept changes, run Q (fresh-clone CI on commit dccbcf7, with other runs of this work beside it on the machine) took 1458 s wall and 164 CPU-minutes on 8 cores, and run R (commit e5a2962, alone on the machine) 1215 s and 140 CPU-minutes; both read every figure of the results table as run P did.

## Muted and playing outputs referred to two points of the dump rail
The calibration nulls the muted output, but muted, the mirror's 100 uA left the attenuator's dump pin straight for the steer switch, while a playing code's current flowed through rdump to the rail where dsense is taken. Every playing code therefore sat one rdump drop (64 uV at tt, 88 uV at ss_hot) below the calibrated state, which was the whole of err_128_191 (0.70 to 0.84 dB in run R) and put codes 192 to 255 at or below the muted level. The attenuator now has a rail port that takes the steer's dump side, so rdump carries the mirror's current in both states (commit 13a0d49). The nominal sweep then read err_128_191 at 0.024 to 0.039 dB, codes 192 to 255 within 0.33 dB and all 256 codes monotonic at the four corners (signoff sim of the sweep, commit b188c95).

## A first command that stopped in a fresh clone
`make typ` and `make cal` simulate the extracted attenuator, but only the sign-off and model targets built its GDS, so both stopped at once in a fresh clone. Every target that simulates now builds the GDS first (commit ab60fe6).

## Deep codes over mismatch after the reference was fixed
With one reference for mute and play, the nominal sweep met 1 dB on codes 192 to 223 at every corner, but `make sweep-full` (commit 72fc036) found 4 to 8 samples a corner beyond 1 dB there, one sample (70007) beyond the stretch row err_128_191 at ss_cold, and codes at or below the muted level from code 229 up in that sample. Node voltages read from that sample's deck at tt showed the cause. The amplifier's input offset (sum 1.183 mV below dsense, the same muted and playing) drives about 0.74 uA from sum through the ladder's top cell, and the calibration nulls it at the mute network, whose top cell is cell 7. At code 255 the top cell is cell 8, and the feedback current changed by 18 nA more than the code's own 10 nA, a 2.5% change of the offset current. The two networks differ at the top cell, so the change is put down to the mismatch of the single-unit terminations t7 and t8 and of b7 and b8 (a unit's resistance spreads by about 0.6% sigma); the share of each was not separated by simulation. Out moves by about 138 uV at every code that ends in cell 8. No fix is made here. The error falls with the amplifier's offset, or with a mute network whose top cell is cell 8, which would move the same shift onto codes 64 to 127, whose levels are at least ten times larger.

## Wire resistance in no simulation
Extraction is capacitance only, so every run treated the attenuator's wires as ideal. By the old layout's geometry, b7 (R/9) had about 16 Ohm of 0.32 um metal2 strap and single via2 cuts in series, which reads +0.78 dB at code 64, and b8h and b8 were built alike. The layout was redrawn on commits 8cdfd81 to c73b628 and merged in 1268503: the deep shunt elements in rows of their own beside a star point X, each with a metal4 lead drawn as the kit's resistor in both views, buses on metal4, every track metal2 with metal3 over it and widened by its elements' exposure, and via arrays. The layout script now writes every wire it draws, and layout/wiring.tcl solves the network and writes doc/wiring.md. The first cut left 40 elements with tens of Ohms of thin track and single-cut vias; the second brought every cell within 0.021 dB at ff_hot, with 19 elements still over 0.005 dB of wiring and no kit resistor. The redraw was then withdrawn (below), so the design still has ideal wires apart from rdump and rsense.

## Cell 7 moved by the n7 bus when cell 8 terminated it
In the first redraw, b7 sat in the bottom deep row and a8_7 in the first upper row, so whenever cell 8 terminated cell 7 the n7 bus between the two rows lay in series with b7, and cell 7 read +0.126 dB with its wires. Turning the network's wire groups on one at a time found it (the n7 bus alone +0.080 dB, b7's n7 track +0.041 dB). a8_7 now sits in b7's row. Moving a7_6 and a8_6 into b6's row the same way made cell 6 worse (-0.027 against +0.006 dB), because their stripes then crossed eight tracks, so they stay in the row above.

## Layout rules broken by the redraw
The metal3 pads over thin tracks enclosed their via2 by only 0.02 um (met3.4, 268 errors in Magic and 112 in KLayout); each pad now runs 0.05 um past its track. Once the wide tracks made the deep rows tall, 47 n-diffusion areas lay more than 15 um from a substrate tap (LU.2); each row now has a second tap above its units. The schematic's lead lengths no longer fitted the redrawn rows and the layout script stopped, as it should; the lengths were refitted.

## Wiring solve
The first solve held ideal wires at 1e-6 of their value and off units at about 1e12 Ohm, and the ill-conditioned matrix gave cell 8 -34 dB at ff_hot; ideal wires are now 1e-3 of their value and off units about 1e9 Ohm. An element's own solve included other elements' tracks, which floated and made it singular; it now takes only the tracks of the element's own nets. The first cut ended the shunt elements of cells 1 to 5 at X, which is not on their own wires, so their figures were not sound; they now end at their bus tap, and an end that is not on the element's wires fails the solve.

## Whole-circuit transients with the redrawn attenuator
Fresh-clone CI on the merge of the redraw (1268503) ended in SIGNOFF FAIL. The cal and click transients at ss_hot stopped with a timestep too small 2 us after en, at the trim DAC's sink gate, a cal mismatch sample at ss_cold stopped at 6.2 us, and one sweep sample at ss_cold (sample 4) read code 124 5 dB high, with out dipping to 0.55 V after the code change and still 7 mV high at the end of its 1 us dwell. The redrawn layout's extraction holds twice the capacitance of the old one (5.2 against 2.7 pF, 336 against 73 fF on sum). The cal deck at ss_hot cut at 9 us started without a stop with gmin at 1e-10 instead of 1e-11, with the four leads as plain resistors instead of the kit's, or with the extraction's capacitors under 0.1 fF left out, so the start-up is at the edge of convergence rather than wrong. The code 124 reading was not explained. A third pass (not merged) drew the long stripes of 15 of those 19 elements as kit metal1 resistors, but a single 0.53 um stripe of about 5 um already holds more than 0.005 dB on a deep termination, and the elements of many parallel units would need a resistor on every stripe, so the rule needs rows with tracks on both sides of their units instead. The redraw was reverted (2254077) so that the sign-off stays whole; a start-up that converges with margin and the sweep's slow recovery are to be found before it returns.

## Cal sample at ss_cold stopped at start-up after the reference was fixed
Fresh-clone CI on 2254077, with the muted current returned through the rail port and the old layout, ended in SIGNOFF FAIL on one run: mismatch sample 2 of the cal bench at ss_cold stopped with a timestep too small at 6.3 us, at the trim DAC's sink gate, as the samples before the gmin change had (above). The same deck cut at 9 us went through with gmin at 1e-10 and stopped again at 1e-11. The cal bench now runs a deck that stops with a timestep too small once more at gmin 1e-10 and prints that it did; runs that go through are not touched. With it that sample read offset_after 0.22 mV (`signoff sim signoff/duffel.toml cal --corner ss_cold --samples 2`, commit 769d036). The start-up itself is still at the edge of convergence and is not fixed in the circuit.
