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

## Run

The figures below come from one `make crossings` on commit fbba8f8 (the design of 2254077: the muted current's return through the attenuator's rail port, the ramp drivers and the 3 by 0.5 um unit, with the attenuator as its schematic), which ended with SIGNOFF PASS after 1722 s of simulation on a machine shared with a CI run. The runs before it, on commits 5355034 and 2ee44ed, had earlier drivers, the earlier unit and the muted current returned at the dump pin, and their figures are replaced here.

## Results

| Case | Testbench | Figure | Limit | Result | Verdict |
|---|---|---|---|---|---|
| ff_low_hot | trim | dnl_lsb | at most 0.2 LSB | 0.067 LSB, worst of 4 samples | met |
| ff_low_hot | cmp | noise_uv_est | none | 102 uV | stretch |
| ff_low_hot | loop | pm_deg | at least 45 deg | 55.6 deg | met |
| ff_low_hot | psrr | psrr_db | at least 20 dB | 37.4 dB | met |
| ff_low_hot | divide | err_0_63_db | at most 0.3 dB | 0.022 dB | met |
| ss_low_cold | trim | dnl_lsb | at most 0.2 LSB | 0.083 LSB, worst of 4 samples | met |
| ss_low_cold | cmp | noise_uv_est | none | 67 uV | stretch |
| ss_low_cold | loop | pm_deg | at least 45 deg | 63.4 deg | met |
| ss_low_cold | psrr | psrr_db | at least 20 dB | 30.5 dB | met |
| ss_low_cold | divide | err_0_63_db | at most 0.3 dB | 0.026 dB | met |
| ss_low_hot | trim | dnl_lsb | at most 0.2 LSB | 0.063 LSB, worst of 4 samples | met |
| ss_low_hot | cmp | noise_uv_est | none | 97 uV | stretch |
| ss_low_hot | loop | pm_deg | at least 45 deg | 54.8 deg | met |
| ss_low_hot | psrr | psrr_db | at least 20 dB | 34.2 dB | met |
| ss_low_hot | divide | err_0_63_db | at most 0.3 dB | 0.033 dB | met |
| ff_high_hot | trim | dnl_lsb | at most 0.2 LSB | 0.066 LSB, worst of 4 samples | met |
| ff_high_hot | cmp | noise_uv_est | none | 100 uV | stretch |
| ff_high_hot | loop | pm_deg | at least 45 deg | 48.4 deg | met |
| ff_high_hot | psrr | psrr_db | at least 20 dB | 40.4 dB | met |
| ff_high_hot | divide | err_0_63_db | at most 0.3 dB | 0.031 dB | met |

Every block worked at every case, and the comparator made every decision of its testbench correctly at each case. The smallest margins are the phase margin at ff_high_hot, 3.4 deg above its row (52.7 deg on 5355034), and the supply rejection at ss_low_cold, 10.5 dB above its row. The trim DAC's LSB and the amplifier's output levels were not read again in this run.

The crossings were not run with the sweep and cal testbenches, which are not the blocks' shortest, nor with mismatch outside the trim row.
