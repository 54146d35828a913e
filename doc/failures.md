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
