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

Every figure below comes from ngspice on the transistor schematics with the capacitor core extracted from its layout, one `signoff sim doc/crossings/crossings.toml BENCH --corner NAME --out build/crossings/NAME_BENCH` run per testbench and corner, at the revision that first recorded this table. They were not run again after bits 0 and 1 of the trim bank were resized, the controller was clock-gated and the convert testbench began to let VCM settle before its first conversion. The static DAC figures are for the nominal array, without mismatch. slow_cold_x is the sign-off corner slow_cold under another name, so its convert run is the one of the CI run and was not repeated here.

| Block | Testbench | Figure | Limit | slow_cold_x | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| whole converter | convert | code_error_lsb | at most 2 LSB | 0 (CI run) | 0 | 0 | 0 |
| whole converter | convert | model_delta_lsb | at most 1 LSB | 0 (CI run) | 0 | 0 | 0 |
| inmux, slices, topsw | track | settle_error_lsb | at most 0.5 LSB | 0.014 | 0.019 | 0.002 | 0.049 |
| comp | noise | input_noise_mv | at most 0.70 mV | 0.218 | 0.402 | 0.232 | 0.389 |
| topsw | hold | hold_error_lsb | at most 0.25 LSB | 0.0004 | 0.199 | 0.0005 | 0.168 |
| cdac, trim bank | dacstatic | trim_step_lsb | at most 0.3 LSB | 0.273 | 0.265 | 0.267 | 0.263 |
| cdac, trim bank | dacstatic | trim_range_lsb | at least 3 LSB | 3.70 | 3.62 | 3.67 | 3.66 |
| cdac, trim bank | dacstatic | boundary_trimmed_lsb | at most 0.25 LSB | 0.033 | 0.089 | 0.042 | 0.007 |

The convert runs at the crossings converted all eight inputs (20, 150, 333, 511, 512, 700, 888, 1003) exactly, with the trim word 16, and kept LP and LN between 0.030 and 0.922 V. They ran before the testbench got its guard on the step (at most 200 ps for 35 ns after each falling clock edge), with a largest step of 50 ns throughout, so their codes rest on comparator decisions that the simulator could get wrong by a few millivolts (see the design review, R19). The sign-off corners were run again with the guard. No block stopped working or missed a row at a crossing.
