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

Run the convert testbench with `CONVERT_PARALLEL_RUNS=2` to keep it to two ngspice runs at a time.

## Results

Every figure below comes from ngspice on the transistor schematics with the capacitor core extracted from its layout, one `signoff sim doc/crossings/crossings.toml BENCH --corner NAME --out build/crossings/NAME_BENCH` run per testbench and corner, on the testbenches of commit 30109c6 (the static DAC testbench's nominal run, the convert deck that guards its step at the deciding edges, and the model that chooses its word at 1.2 V and 27 C). The static DAC figures are for the nominal array, without mismatch. slow_cold_x is the sign-off corner slow_cold under another name, so its convert figures are those of the clean-clone CI run named in the README, and its other testbenches were run here again.

| Block | Testbench | Figure | Limit | slow_cold_x | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| whole converter | convert | code_error_lsb | at most 2 LSB | 0 (CI run) | 0 | 0 | 0 |
| whole converter | convert | model_delta_lsb | at most 1 LSB | 0 (CI run) | 0 | 0 | 0 |
| inmux, slices, topsw | track | settle_error_lsb | at most 0.5 LSB | 0.014 | 0.019 | 0.002 | 0.049 |
| comp | noise | input_noise_mv | at most 0.70 mV | 0.218 | 0.403 | 0.232 | 0.389 |
| topsw | hold | hold_error_lsb | at most 0.25 LSB | 0.0004 | 0.199 | 0.0005 | 0.168 |
| cdac, trim bank | dacstatic | trim_step_lsb | at most 0.3 LSB | 0.262 | 0.264 | 0.265 | 0.255 |
| cdac, trim bank | dacstatic | trim_range_lsb | at least 3 LSB | 3.71 | 3.62 | 3.67 | 3.66 |
| cdac, trim bank | dacstatic | boundary_trimmed_lsb | at most 0.25 LSB | 0.033 | 0.089 | 0.042 | 0.007 |

The convert runs at the crossings converted all eight inputs (20, 150, 333, 511, 512, 700, 888, 1003) exactly, with the trim word 16 from the static search and the word 16 from the production trim on the model, and kept LP and LN between 0.044 and 0.880 V. Each took 16 CPU-minutes with the three crossings run side by side (12 ngspice runs on 8 cores). The static DAC testbench held word 16 at every crossing. No block stopped working or missed a row at a crossing. The powerup testbench was not run at the crossings.
