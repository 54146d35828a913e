# duffel-attenuator

duffel-attenuator is an 8-bit logarithmic current DAC in SKY130 at 1.8 V for the audio and level-control output of a low-power microcontroller. It steps 0.3125 dB a code over 80 dB. A 10 uA reference is mirrored to 100 uA, divided by a chain of eight MOS-only current-divider cells after Bult and Geelen, and converted to a voltage of 0.6 V to 1.35 V by an on-chip transimpedance amplifier. At power-up a controller mutes the attenuator and nulls the output offset with a 7-bit trim DAC, using a StrongARM comparator whose own offset cancels between two searches with exchanged inputs.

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

The datasheet is doc/datasheet.md. The design review of the architecture is doc/design_review.rst, and the design failures met on the way are in doc/failures.md.

## Results

The attenuator is drawn and extracted (capacitance only), and every transistor row of the whole circuit simulates that extraction with the other blocks as schematics. The wires of the attenuator other than the dump and sense wires are ideal in every simulation, and by the layout's geometry their resistance would move code 64 by an estimated +0.8 dB and code 128 by about +1.5 dB (doc/design_review.rst, R18, open; the datasheet, "Layout and wiring resistance"). The table is written by tcl/results.tcl from one whole sign-off run and is not edited by hand. It comes from run S, on the current design, whose whole CI run took 1721 s of wall time and 192 CPU-minutes on 8 cores, with other simulations beside it for its first 18 minutes: within the 30 minutes that CI aims at, but over the 90 CPU-minutes that a 2-core machine would finish in (doc/design_review.rst, DR11; doc/failures.md, "CPU time of CI over budget"). signoff/pending, which CI prints, holds two rows of the project's own, ci_cpu for that CPU time and wiring for R18; every row of the specification is met.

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

The crossings between the sign-off corners are recorded in doc/crossings.md. The sweep over 25 mismatch samples a corner (`make sweep-full`, codes 0 to 255) is summarised in doc/sweep_full.md, and the calibration of the real-number model over 1000 mismatch draws a corner (`make cal-record`) in doc/cal_record.md.

## Use

Two commands serve a new user:

```
make typ     # codes 0 to 255 at typical, the error in dB of each code
make test    # the tests of the measurement code and the controller, then signoff on every configuration
```

`make cal CORNER=ss SEED=3` runs the whole circuit with the controller in the loop: enable, calibration, then codes 0, 32 and 127, user mute and en low. CORNER takes a corner name (tt, ss_cold, ss_hot, ff_hot) or a process name (tt, ss, ff), which runs each corner of that process. SEED picks a mismatch draw: the run then holds the two samples SEED x 10000 + 1 and + 2, and without SEED it has no mismatch.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the attenuator in Magic (layout/attenuator.tcl), then runs its own sign-off: DRC in Magic and KLayout, LVS in netgen, extraction and the division row |
| `make click` | the click testbench at CORNER (and SEED, as for `make cal`), as CI runs it: the controller takes the steps of bench/click_sequence.txt (the worst step of each corner over the whole set, an unmute and a recal), and each step's excursion, reversal and impulse is printed; about 4 minutes of one thread a run at tt, since the run stops once the recal's window is read |
| `make click-full` | the whole click set of bench/click_full.txt (41 steps in two parts: every cell boundary both ways, the jumps that switch the most charge, mute, unmute and recal) at the four corners, summarised in doc/click_full.md; about 25 minutes with 8 threads, and it gates nothing |
| `make sweep-agree` | after `make typ`, compares the sweep with plain operating points at codes 0, 32, 63, 64, 127, 128 and 191 |
| `make sweep-full` | codes 0 to 255 at every corner over 25 mismatch samples, summarised in doc/sweep_full.md; about 27 minutes with 5 jobs on 8 cores (commit 72fc036), and it gates nothing |
| `make crossings` | the blocks' short benches at the corners between the sign-off corners (crossings/duffel_crossings.toml, outside CI), recorded in doc/crossings.md |
| `make plots` | doc/plots/*.png from the attenuator's GDS and from the nominal runs of `signoff sim` (the sweep, click, psrr and loop benches at the four corners, and cal at tt), or from a whole sign-off run with `make plots RUNS=build/signoff/duffel/spec`. The error plot covers the codes that the sweeps hold, 0 to 255 in a nominal run, with a second panel of codes 0 to 127. The steps are drawn at tt and at the corner of the largest click. It stops and names the run to make when one is missing, and it needs gnuplot (gnuplot-nox) |
| `make model` | fits the real-number model (rtl/duffel_model.sv) from its block testbenches at tt, runs it in Icarus with the controller, and prints its parameters and its error per code against the transistor sweep of codes 0 to 127 (agree_db); about 2 minutes of one thread |
| `make cal-record` | the controller and the model through 1000 enables at each corner, with the offsets drawn from the block testbenches' mismatch samples (record/spread.toml), summarised in doc/cal_record.md by bench/cal_record.tcl; it gates nothing |
| `make flow` | takes the controller through the stock OpenROAD flow on sky130hd to a routed layout, then times it in OpenSTA at the slow and fast corners with a 5% derate; output in build/flow, about 2.5 minutes. The flow's own LVS is left out, because it fails as installed |

## Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus co-simulation library (ivlng), Icarus Verilog 13 (the same version as ngspice's ivlng, first on PATH), Tcl 8.6, GNU make, Magic 8.3, Netgen and KLayout (with its Python, which renders the layout plot), gnuplot for `make plots` (the distribution's gnuplot-nox), the SKY130A kit under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with the Yosys (its built-in read_slang reads the SystemVerilog), OpenROAD and OpenSTA (`sta`) that it runs, tcllib (json), and `signoff`, the sign-off command of this machine. `signoff run signoff/duffel.toml` judges every row of the specification at every corner, and `signoff run signoff/attenuator.toml` judges the drawn attenuator. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. `.ci/run` installs the distribution packages that it uses and runs `make test`. ngspice lower-cases the path of a co-simulated controller, so the cal and click benches build theirs into their run folders and name it there. The recal deck, a plain deck, names its controller by the clone's path, and signoff links that file into the run folder and names the link: in a clone at a path with capitals (/work/CapTest, commit b3c8987) the recal bench ran at tt and met its row with the same 0.628 mV as in a lower-case path. A whole CI run in such a path has not been made, so a path without capitals is still the safe choice.
