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

The attenuator is drawn and extracted (capacitance only), and every transistor row of the whole circuit simulates that extraction with the other blocks as schematics. The table is written by tcl/results.tcl from one whole sign-off run and is not edited by hand.

<!-- results: written by tcl/results.tcl from one whole signoff run; do not edit by hand -->
<!-- results end -->

The crossings between the sign-off corners are recorded in doc/crossings.md. The sweep over 25 mismatch samples a corner (`make sweep-full`, codes 0 to 255) is summarised in doc/sweep_full.md, and the calibration of the real-number model over 1000 mismatch draws a corner (`make cal-record`) in doc/cal_record.md.

## Use

Two commands serve a new user:

```
make typ     # codes 0 to 255 at typical, the error in dB of each code
make test    # the tests of the measurement code and the controller, then signoff on every configuration
```

`make cal CORNER=ss SEED=3` runs the whole circuit with the controller in the loop: enable, calibration, then codes 0, 32 and 127, the mute steps and the steps 0 to 1, 1 to 2 and 2 to 3. CORNER takes a corner name (tt, ss_cold, ss_hot, ff_hot) or a process name (tt, ss, ff), which runs each corner of that process. SEED picks a mismatch draw: the run then holds the two samples SEED x 10000 + 1 and + 2, and without SEED it has no mismatch.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the attenuator in Magic (layout/attenuator.tcl), then runs its own sign-off: DRC in Magic and KLayout, LVS in netgen, extraction and the division row |
| `make sweep-agree` | after `make typ`, compares the sweep with plain operating points at codes 0, 32, 63, 64, 127, 128 and 191 |
| `make sweep-full` | codes 0 to 255 at every corner over 25 mismatch samples, summarised in doc/sweep_full.md; about 32 minutes on 8 cores, and it gates nothing |
| `make crossings` | the blocks' short benches at the corners between the sign-off corners (crossings/duffel_crossings.toml, outside CI), recorded in doc/crossings.md |
| `make plots` | doc/plots/*.png from the nominal sweep (codes 0 to 255), cal, psrr and loop runs at the four corners and from the attenuator's GDS. It stops and names the run to make when one is missing, and it needs gnuplot (gnuplot-nox) |
| `make model` | fits the real-number model (rtl/duffel_model.sv) from its block testbenches at tt, runs it in Icarus with the controller, and prints its parameters and its error per code against the transistor sweep of codes 0 to 127 (agree_db); about 2 minutes of one thread |
| `make cal-record` | the controller and the model through 1000 enables at each corner, with the offsets drawn from the block testbenches' mismatch samples (record/spread.toml), summarised in doc/cal_record.md by bench/cal_record.tcl; it gates nothing |
| `make flow` | takes the controller through the stock OpenROAD flow on sky130hd to a routed layout, then times it in OpenSTA at the slow and fast corners with a 5% derate; output in build/flow, about 2.5 minutes. The flow's own LVS is left out, because it fails as installed |

## Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus co-simulation library (ivlng), Icarus Verilog 13 (the same version as ngspice's ivlng, first on PATH), Tcl 8.6, GNU make, Magic 8.3, Netgen and KLayout (with its Python, which renders the layout plot), gnuplot for `make plots` (the distribution's gnuplot-nox), the SKY130A kit under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with the Yosys (its built-in read_slang reads the SystemVerilog), OpenROAD and OpenSTA (`sta`) that it runs, tcllib (json), and `signoff`, the sign-off command of this machine. `signoff run signoff/duffel.toml` judges every row of the specification at every corner, and `signoff run signoff/attenuator.toml` judges the drawn attenuator. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. `.ci/run` installs the distribution packages that it uses and runs `make test`.
