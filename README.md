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

The attenuator is drawn and extracted (capacitance only), and every row of the whole circuit simulates that extraction with the other blocks as schematics. signoff labels such a row "on the schematic", because not every block is drawn. The figures come from these runs:
- **run I**: `bash .ci/run` in a fresh clone with an empty HOME, on commit 6e59f77, in 1154 s wall on 8 cores. The attenuator configuration ended in SIGNOFF PASS, and the whole-circuit configuration in SIGNOFF OPEN, with 11 of 18 rows met, the planted circuit fault caught, and the click row and the rows not built yet on the pending list. One sweep of codes 0 to 191 took 97 s of one thread at tt under CI's load, and one cal run 183 s. Five of the 9 sweep runs at ss_cold stopped once or twice with a timestep too small and ran on after a restart.
- **run J**: `make typ`, then `make sweep-agree`, on commit 66af408, nominal, at tt. It holds the same circuit and sweep as run I except for the select edges of the sweep, which were 10 ns instead of 200 ns.

| Row | Limit | Figure | Run |
|---|---|---|---|
| err_0_127, codes 0 to 127 | at most 1.0 dB | worst of 8 samples: 0.125 dB at tt, 0.175 dB at ss_cold, 0.170 dB at ss_hot, 0.133 dB at ff_hot | I |
| err_0_63, codes 0 to 63 | at most 0.3 dB | 0.014, 0.023, 0.034 and 0.019 dB at tt, ss_cold, ss_hot and ff_hot | I |
| err_128_191 (stretch) | at most 2 dB | 0.59 to 0.85 dB at the four corners | I |
| sweep against operating points | 0.01 dB (the project's check) | 0.0014 dB at codes 0, 32, 63, 64, 127, 128 and 191 | J |
| offset_after | within 2 mV | -0.40 to 0.70 mV over the nominal runs and 4 samples at each of the four corners | I |
| offset_before (stretch) | none | -4.67 to -4.24 mV at the four corners | I |
| enable | at most 40 us | 25.19 to 25.33 us at the four corners | I |
| step, 0 to 32 within 0.1 dB | at most 1 us | 0.728 to 0.834 us at the four corners | I |
| func_tt and func, codes 0, 32, 127 | at most 1.0 dB | 0.063 dB at tt; 0.054 to 0.080 dB at the four corners | I |
| idd at code 0 | at most 500 uA | 350 uA at tt | I |
| click (the project's row) | at most 7.5 mV | 101, 56, 94 and 154 mV at tt, ss_cold, ss_hot and ff_hot, always on the step 2 to 3; the code and mute steps reach at most 11.9 mV (0 to mute at ff_hot); missed, pending | I |
| divide_0_63, the attenuator alone | at most 0.3 dB | 0.031 to 0.042 dB at the four corners | I |
| attenuator DRC, LVS | zero errors, a match | no DRC violation, 787 devices and 51 ports matched, 36,918 um2 | I |
| planted faults | caught | the layout fault by LVS and by divide_0_63; the circuit fault (b4 one unit short) by err_0_63, which read 1.02 to 1.03 dB | I |
| psrr at 1 MHz, code 0 | at least 20 dB | 25.2 dB at ss_hot (worst); 38.1 dB at tt | I |
| tia_pm | at least 45 deg | 58.5 deg at ff_hot (worst); 68.4 deg at tt | I |
| cmp_noise (stretch, an estimate from .noise) | none | 59 to 115 uV over the four corners | I |
| trim_dnl | at most 0.2 LSB | 0.083 LSB worst of 4 samples at each of the four corners (ss_cold) | I |
| model, logic_bench, logic_reset, flow_* | | not built yet (signoff/pending) | |

The crossings between the sign-off corners are recorded in doc/crossings.md. The sweep over 25 mismatch samples a corner (`make sweep-full`, codes 0 to 255) is summarised in doc/sweep_full.md. On commit e095fec all 100 samples met err_0_63, err_0_127 and err_128_191, with worst figures of 0.105, 0.213 and 1.75 dB (ss_cold), in 32 minutes on 8 cores.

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
| `make plots` | doc/plots/*.png from the runs of `make typ` and `make cal CORNER=tt` |

`make model` is not built yet.

## Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus co-simulation library (ivlng), Icarus Verilog 13 (the same version as ngspice's ivlng, first on PATH), Tcl 8.6, GNU make, Magic 8.3, Netgen and KLayout (with its Python, which renders the layout plot), gnuplot for `make plots` (the distribution's gnuplot-nox), the SKY130A kit under PDK_ROOT, and `signoff`, the sign-off command of this machine. `signoff run signoff/duffel.toml` judges every row of the specification at every corner, and `signoff run signoff/attenuator.toml` judges the drawn attenuator. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. `.ci/run` installs the distribution packages that it uses and runs `make test`.
