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
