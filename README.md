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
- **run E**: `bash .ci/run` in a fresh clone with an empty HOME, on commit c43a411. Its attenuator configuration ended in SIGNOFF PASS. Its whole-circuit configuration was stopped during the cal bench, because the sweep of that commit had stopped with a timestep too small at ss_cold (the nominal run and sample 1). When its sweep figures were read, 31 sample runs and the tt nominal run had given them, and the nominal runs at ss_hot and ff_hot had not ended. The sweep figures below are from that run.
- **run F**: `bash .ci/run` in a fresh clone on commit 9ece88f, whose sweep kept the truncation error test. Its attenuator configuration ended in SIGNOFF PASS, with the same figures as run E. Its whole-circuit configuration was stopped after 22 minutes, before any sweep run had ended, because that sweep would have taken CI past two hours. The sweep of the last commit is the one of run E, with a restart after a stop.
- **run H**: `bash .ci/run` in a fresh clone on commit 02c7fd4, the last commit that changes the design or its benches. It was started at 22:31 and had not ended when this table was written. By 23:07 all 36 sweep runs (ss_cold sample 1 after one restart, the ss_cold nominal run after two) and all 20 cal runs had given figures. By 23:10 psrr, loop and cmp had given figures too, and trim and the fault were running. Where runs E and H both gave a figure, the figures are equal.
- **run G**: `make typ`, `make sweep-agree` and `make cal CORNER=tt` on commit a3c3228, nominal, at tt.
- **run D**: `signoff sim signoff/duffel.toml cal --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4` with the select drivers of commit 02100c9 before it was made, nominal, with the attenuator as a schematic.

| Row | Limit | Figure | Run |
|---|---|---|---|
| err_0_127, codes 0 to 127 | at most 1.0 dB | worst of 8 samples: 0.125 dB at tt, 0.175 dB at ss_cold, 0.170 dB at ss_hot, 0.133 dB at ff_hot | H |
| err_0_63, codes 0 to 63 | at most 0.3 dB | nominal 0.014, 0.023, 0.035 and 0.019 dB at tt, ss_cold, ss_hot and ff_hot; worst of 8 samples 0.123 dB at tt, 0.142 dB at ss_cold, 0.100 dB at ss_hot, 0.118 dB at ff_hot | H |
| err_128_191 (stretch) | at most 2 dB | 0.711 dB at tt nominal; worst of the samples 0.981 dB | E |
| sweep against operating points | 0.01 dB (the project's check) | 0.0007 dB at codes 0, 32, 63, 64, 127, 128 and 191 | G |
| offset_after | within 2 mV | -0.16 to 0.78 mV over the nominal runs and 4 samples at each of the four corners | H |
| offset_before (stretch) | none | -4.47 mV at tt | G |
| enable | at most 40 us | 25.21 us at tt; 25.19 to 25.32 us at the four corners | G, D |
| step, 0 to 32 within 0.1 dB | at most 1 us | 0.726 to 0.840 us at the four corners, with samples | H |
| func_tt and func, codes 0, 32, 127 | at most 1.0 dB | 0.063 dB at tt; 0.055 to 0.080 dB at the four corners | G, D |
| idd at code 0 | at most 500 uA | 350 uA at tt | G |
| click (the project's row) | at most 7.5 mV | 27.0 to 85.3 mV over the four corners and their samples (49.7 mV at tt nominal), on the odd-to-even steps (pending) | H |
| divide_0_63, the attenuator alone | at most 0.3 dB | 0.031 to 0.042 dB at the four corners | E, F |
| attenuator DRC, LVS | zero errors, a match | zero errors in Magic and KLayout, 787 devices and 51 ports matched, 36,918 um2 | E, F |
| planted faults | caught | the layout fault by LVS and by divide_0_63 | E, F |
| psrr at 1 MHz, code 0 | at least 20 dB | 25.2 dB at ss_hot (worst); 37.6 dB at tt | H |
| tia_pm | at least 45 deg | 58.5 deg at ff_hot (worst); 68.1 deg at tt | H |
| cmp_noise (stretch, an estimate from .noise) | none | 59 to 115 uV over the four corners | H |
| trim_dnl | at most 0.2 LSB | not read from run H before this table was written | |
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
