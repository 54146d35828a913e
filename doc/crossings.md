# Corner crossings

The four sign-off corners move process, supply, temperature and the passives together. The slow corners pair ss with res and cap high at 1.62 V, and the fast corner pairs ff with res and cap low at 1.98 V. The crossings are the cases between them that the specification's supply and temperature ranges allow: fast process at the low supply, slow process with low passives, and fast process with high passives. Each block's shortest testbench is run once at each crossing, outside CI.

The configuration is crossings/duffel_crossings.toml, named crossings. It is kept outside signoff/ because CI runs every configuration in that folder. `make crossings` runs it with `signoff run crossings/duffel_crossings.toml -j 2`, and the results are written to build/signoff/crossings.

## Cases

| Case | Process | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| ff_low_hot | ff | 1.62 V | 85 C | low |
| ss_low_cold | ss | 1.62 V | -40 C | low |
| ss_low_hot | ss | 1.62 V | 85 C | low |
| ff_high_hot | ff | 1.98 V | 85 C | high |

## Testbenches and rows

| Testbench | Block | Figure | Limit |
|---|---|---|---|
| trim | trim_dac | trim.dnl_lsb | at most 0.2 LSB |
| cmp | comparator | cmp.noise_uv_est | none (stretch, an estimate from .noise) |
| loop | tia | loop.pm_deg | at least 45 deg |
| psrr | sink_mirror and tia | psrr.psrr_db | at least 20 dB |
| divide | attenuator alone | divide.err_0_63_db | at most 0.3 dB |

The limits are those of the specification, and the trim DAC's limit is the project's own row. Each run is nominal except trim, which takes the same 4 fixed-seed mismatch samples at each case as its sign-off row does. The nominal step error of the trim DAC is about 0.001 LSB, so only the mismatch samples can test that row. All figures come from the schematic.

## Runs

Run 1 is `make crossings`, started at 18:51 UTC on 2026-12-22 on commit 2ee44ed, and it ended with SIGNOFF PASS. The tree held uncommitted work of other workers, and the attenuator and duffel_core changed while the run was going. signoff read the sources when it started, and the decks in its run folder contain the committed blocks. Note that the file hashes in that run's report.json were taken after those changes, so they name an attenuator and a duffel_core that were not simulated.

Run 2 is `signoff sim crossings/duffel_crossings.toml divide --corner ff_low_hot,ss_low_cold,ss_low_hot,ff_high_hot -j 2`, on the same commit. The divide testbench did not exist when run 1 started and was added to the configuration afterwards, so `make crossings` has not yet been run whole with it. Run 2 simulated the divide testbench and the attenuator as they stood uncommitted in the tree, with the dump wiring drawn as metal1 resistors and the estimated wire capacitances removed.

## Results

| Case | Testbench | Figure | Limit | Result | Verdict | Run |
|---|---|---|---|---|---|---|
| ff_low_hot | trim | dnl_lsb | at most 0.2 LSB | 0.090 LSB, worst of 4 samples | met | 1 |
| ff_low_hot | cmp | noise_uv_est | none | 102 uV | stretch | 1 |
| ff_low_hot | loop | pm_deg | at least 45 deg | 56.4 deg | met | 1 |
| ff_low_hot | psrr | psrr_db | at least 20 dB | 36.5 dB | met | 1 |
| ff_low_hot | divide | err_0_63_db | at most 0.3 dB | 0.032 dB | met | 2 |
| ss_low_cold | trim | dnl_lsb | at most 0.2 LSB | 0.112 LSB, worst of 4 samples | met | 1 |
| ss_low_cold | cmp | noise_uv_est | none | 67 uV | stretch | 1 |
| ss_low_cold | loop | pm_deg | at least 45 deg | 64.5 deg | met | 1 |
| ss_low_cold | psrr | psrr_db | at least 20 dB | 29.9 dB | met | 1 |
| ss_low_cold | divide | err_0_63_db | at most 0.3 dB | 0.028 dB | met | 2 |
| ss_low_hot | trim | dnl_lsb | at most 0.2 LSB | 0.085 LSB, worst of 4 samples | met | 1 |
| ss_low_hot | cmp | noise_uv_est | none | 97 uV | stretch | 1 |
| ss_low_hot | loop | pm_deg | at least 45 deg | 54.8 deg | met | 1 |
| ss_low_hot | psrr | psrr_db | at least 20 dB | 33.6 dB | met | 1 |
| ss_low_hot | divide | err_0_63_db | at most 0.3 dB | 0.041 dB | met | 2 |
| ff_high_hot | trim | dnl_lsb | at most 0.2 LSB | 0.088 LSB, worst of 4 samples | met | 1 |
| ff_high_hot | cmp | noise_uv_est | none | 100 uV | stretch | 1 |
| ff_high_hot | loop | pm_deg | at least 45 deg | 57.2 deg | met | 1 |
| ff_high_hot | psrr | psrr_db | at least 20 dB | 39.9 dB | met | 1 |
| ff_high_hot | divide | err_0_63_db | at most 0.3 dB | 0.048 dB | met | 2 |

Every block worked at every case. The comparator made all 8 decisions of its testbench correctly at each case, the trim DAC was monotonic in all 16 samples with an LSB of 129 to 134 nA, and the TIA's output sat between 1.22 and 1.50 V at code 0 and at 0.595 V in the mute network. The smallest margins are the phase margin at ss_low_hot, 9.8 deg above its row at code 0, and the supply rejection at ss_low_cold, 9.9 dB above its row.

The crossings were not run with the sweep and cal testbenches, which are not the blocks' shortest, nor with mismatch outside the trim row.

Both runs came before the slower select drivers of commit 02100c9 and before the whole circuit simulated the extracted attenuator, so the loop, psrr, cmp and trim figures are those of the earlier drivers. The crossings have not been run again since.
