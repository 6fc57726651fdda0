# Crossings

The specification's ranges of process, supply and temperature allow corners beyond the three sign-off corners, and each block's shortest testbench is run there once, outside CI. crossings.toml holds those corners with the project's cells and testbenches. It includes no locked file, and it lives outside signoff/, so CI does not run it.

| Corner | MOS | Resistors, capacitors, HBT | VDD | Temperature |
|---|---|---|---|---|
| slow_cold_x | ss | wcs | 1.08 V | -40 C |
| fast_hot_low | ff | bcs | 1.08 V | 85 C |
| ss_bcs_cold | ss | bcs | 1.08 V | -40 C |
| ff_wcs_hot | ff | wcs | 1.32 V | 85 C |

The rows are the specification's limits for the testbenches that are run here (dc_corners, model_agreement, track_settling and noise). Run one testbench at one corner from the project root:

```
signoff sim doc/crossings/crossings.toml track --corner slow_cold_x --out build/crossings/slow_cold_x_track
```

The convert testbench takes about 50 CPU minutes a corner. Set `CONVERT_PARALLEL_RUNS=2` to keep it to two ngspice runs at a time.

## Results

Every figure below comes from the schematic (ngspice on the transistor schematics of the blocks with estimated wire loads), one `signoff sim` run per testbench and corner, at the revision that adds this file.

| Corner | convert codes (inputs 20, 150, 333, 511, 512, 700, 888, 1003) | settle_error_lsb | input_noise_mv |
|---|---|---|---|
| slow_cold_x | not run | 0.752, over the 0.5 LSB limit | 0.207 |
| fast_hot_low | 20, 150, 333, 511, 512, 700, 888, 1003 | 0.0135 | 0.379 |
| ss_bcs_cold | not run | 0.171 | 0.219 |
| ff_wcs_hot | not run | 0.0342 | 0.368 |

At fast_hot_low, convert gives code_error_lsb = 0 and model_delta_lsb = 0 with trim word 16, and LP and LN stay between 0.069 and 0.955 V. The note on the operating point of the whole converter covers the start-up failure that this corner first showed.

slow_cold_x is the sign-off corner slow_cold under another name, so its track figure also misses the sign-off row track_settling. The error lies on the top plates. At the sampling instant of the full-scale step, XP is at 0.45103 V and XN at 0.44977 V, while every bottom plate is within 0.1 mV of its target. The array's unit grew from 7 x 7 to 9 x 9 um just before this run, while the switches kept the sizes chosen for the smaller array.
