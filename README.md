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

All figures are from the schematic (no block is drawn yet). Runs A and B are on commit f58299e, run C on commit bc2649d. Three sets of runs made them:
- **run A**: `bash .ci/run` in a fresh clone (the sweep rows, eight mismatch samples a corner). This run had not finished when the table was written. Only its tt, ss_cold and ss_hot samples were complete, so it gave no verdict. Commit bc2649d later moved the start of the cal deck's supply ramp to 0.3 V, which run C measured.
- **run B**: `signoff sim` at tt (and the cal deck at ff_hot, ss_cold and ss_hot) without mismatch, in a copy of the same commit, for the benches cal, loop, psrr, cmp and trim, and sweep for the nominal figures.
- **run C**: `signoff sim signoff/duffel.toml cal -j 8 --corner tt,ss_cold,ss_hot,ff_hot` on commit bc2649d, whose cal deck starts its supply ramp at 0.3 V (4 mismatch samples for offset_after).

| Row | Limit | Figure | Run |
|---|---|---|---|
| err_0_127, codes 0 to 127 | at most 1.0 dB | worst of 8 samples: 0.182 dB at tt, 0.224 dB at ss_cold, 0.211 dB at ss_hot | A |
| err_0_63, codes 0 to 63 (to be extracted) | at most 0.3 dB | worst of 8 samples: 0.084 dB at tt, 0.142 dB at ss_cold, 0.118 dB at ss_hot; 0.036 dB nominal at tt | A, B |
| err_128_191 (stretch) | at most 2 dB | worst of 8 samples: 1.77 dB at tt, 1.73 dB at ss_cold, 1.58 dB at ss_hot | A |
| offset_after | within 2 mV | -0.14 to 0.92 mV over 4 samples at each of the four corners | C |
| offset_before (stretch) | none | -4.47 mV at tt | B |
| enable | at most 40 us | 24.98 to 25.05 us at the four corners | C |
| step, 0 to 32 within 0.1 dB (to be extracted) | at most 1 us | 0.673 to 0.754 us at the four corners | C |
| func_tt and func, codes 0, 32, 127 | at most 1.0 dB | 0.092 to 0.118 dB at the four corners | C |
| idd at code 0 | at most 500 uA | 350 uA at tt (10 uA of it is the reference) | B |
| psrr at 1 MHz, code 0 | at least 20 dB | 39.0 dB at tt | B |
| tia_pm | at least 45 deg | 67.3 deg at tt (121.4 deg in the mute network) | B |
| cmp_noise (stretch, an estimate from .noise) | none | 84 uV at tt | B |
| trim_dnl (the project's own row) | at most 0.2 LSB | 0.00005 LSB nominal at tt (LSB 132.4 nA). Over mismatch (`signoff sim trim --samples 8 --seed 1` during design, same trim DAC): worst 0.119 LSB at ss_cold, 0.105 at tt, 0.095 at ff_hot, 0.090 at ss_hot (6 of 8 samples) | B |
| model, logic_bench, logic_reset, flow_* | | not built yet (signoff/pending) | |

Within run A, this commit was not measured at ff_hot, nor at ss_hot outside the sweep, and neither were the mismatch rows of cal and trim or the planted fault. During design, a version measured the following at ss_hot and ff_hot, nominal and without mismatch. It had the current TIA, attenuator and mirror, but stand-ins for the trim DAC and comparator, so these figures are not from this commit:
- err_0_63: 0.034 dB at ss_hot and 0.020 dB at ff_hot.
- pm_deg: 78.6 deg at ss_hot and 57.6 deg at ff_hot.
- psrr_db: 23.0 dB at ss_hot and 31.7 dB at ff_hot.

## Use

Two commands serve a new user:

```
make typ     # codes 0 to 255 at typical, the error in dB of each code
make test    # the tests of the measurement code and the controller, then signoff on every configuration
```

`make cal CORNER=ss SEED=3` runs the whole circuit with the controller in the loop: enable, calibration, then codes 0, 32 and 127, the mute steps and the odd-to-even steps 0 to 1 and 1 to 2. CORNER takes a corner name (tt, ss_cold, ss_hot, ff_hot) or a process name (tt, ss, ff), which runs each corner of that process. SEED picks a mismatch draw: the run then holds the two samples SEED x 10000 + 1 and + 2, and without SEED it has no mismatch.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the attenuator in Magic (layout/attenuator.tcl), then runs its own sign-off: DRC in Magic and KLayout, LVS in netgen, extraction and the division row |
| `make sweep-agree` | after `make typ`, compares the sweep with plain operating points at codes 0, 32, 63, 64, 127, 128 and 191 |
| `make sweep-full` | codes 0 to 255 at every corner over 25 mismatch samples, summarised in doc/sweep_full.md; about an hour on 6 cores, and it gates nothing |
| `make crossings` | the blocks' short benches at the corners between the sign-off corners (crossings/duffel_crossings.toml, outside CI), recorded in doc/crossings.md |
| `make plots` | doc/plots/*.png from the runs of `make typ` and `make cal CORNER=tt` |

`make model` is not built yet.

## Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus co-simulation library (ivlng), Icarus Verilog 13 (the same version as ngspice's ivlng, first on PATH), Tcl 8.6, GNU make, Magic 8.3, Netgen and KLayout (with its Python, which renders the layout plot), gnuplot for `make plots` (the distribution's gnuplot-nox), the SKY130A kit under PDK_ROOT, and `signoff`, the sign-off command of this machine. `signoff run signoff/duffel.toml` judges every row of the specification at every corner, and `signoff run signoff/attenuator.toml` judges the drawn attenuator. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. `.ci/run` installs the distribution packages that it uses and runs `make test`.
