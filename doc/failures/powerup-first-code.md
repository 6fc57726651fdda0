# First code after power-up wrong for a short reset

## What failed

The datasheet asked for RST_N to be held low for about 200 us after VREF is applied, a figure estimated from VCM's time constant (see the note on VCM's start-up in the convert testbench) and never simulated. The powerup testbench (benches/powerup.py) simulates the power-up: VDD, VREF, the analog inputs and every logic level ramp from 0 V to their corner values in 10 us, RST_N is low and the 1 MHz clock runs from the start, RST_N is released a wait after the end of the ramp, and the first conversion is read as convert reads its codes. With short waits the first code was wrong:

| Corner | Wait after the ramp | VCM at the release | VCM at the first track cycle | First code, input at code 20 | First code, input at code 1003 |
|---|---|---|---|---|---|
| typ | 0 us | 0.3039 V | 0.3147 V | 20 | **1002** |
| typ | 5 us | 0.3256 V | 0.3348 V | | 1003 |
| typ | 10, 20, 40 us | 0.344 to 0.409 V | 0.352 to 0.412 V | 20 (at 20 us) | 1003 |
| typ | 30 us | 0.3941 V | 0.3982 V | 20 | |
| slow_cold | 0 us | 0.2948 V | 0.3021 V | 20 | 1003 |
| slow_cold | 30 us | 0.3650 V | 0.3690 V | 20 | |
| fast_hot | 0 us | 0.3210 V | 0.3367 V | **21** | **1001** |
| fast_hot | 10 us | 0.3750 V | 0.3841 V | **21** | 1002 |
| fast_hot | 20 us | 0.4064 V | 0.4117 V | **21** | 1002 |
| fast_hot | 30 us | 0.4246 V | 0.4277 V | 20 | 1002 |
| fast_hot | 40, 60 us | 0.435, 0.445 V | 0.437, 0.446 V | 20 | 1002 |
| fast_hot | 5, 100, 150 us | 0.352 to 0.4500 V | 0.364 to 0.4500 V | | 1002 |

The settled VCM is 0.4493, 0.4491 and 0.4501 V at typ, slow_cold and fast_hot (convert testbench).

## Cause

VCM starts from ground with the supplies and settles through its divider, with the array in track on it, with a time constant of about 30 us at typ (31 us between the releases of the 0 and 20 us waits) and shorter at fast_hot. A conversion started while VCM is low samples the input against the low VCM, so the top plates and L sit low by the same amount for the whole conversion. A full-scale input takes one X about 0.42 V below VCM at the first trial, and the low VCM moves it further below ground (XN fell to -0.26 V at typ and -0.20 V at fast_hot with no wait, and to -0.12 V at fast_hot with 30 us, for code 20), where the top-plate switches and the junctions on X and L leak; at fast_hot, where they leak most, the first code of code 20 came out one LSB high while VCM at the first track cycle was 38 mV or more below its final value, and exact from 22 mV below. The codes were exact at slow_cold with no wait at all, although VCM was 0.15 V low there.

Code 20 is the input that showed VCM longest. For a code near 0 the trials of the upper bits are rejected one after another, so XN returns to its low level after every trial and stays there for most of the conversion, the case of the hold testbench. A positive full-scale input (code 1003) takes XP about as low, but its trials are kept, so XP climbs back towards VCM bit by bit; it showed VCM only at typ with no wait. At fast_hot its last decision lies 0.34 mV from zero at the comparator even with VCM settled (XP - XN 3 ns before CLK falls, in the convert deck), which is 0.19 LSB and close to the 0.25 mV that the step guard resolves. The powerup deck decided it as 1002 for every wait from 5 to 150 us, with XP - XN within 0.014 LSB of the convert deck at all ten decisions (60 us wait), while the convert deck decided it as 1003. That code therefore cannot show VCM at fast_hot, and it was not used.

## Fix

The datasheet asks for RST_N to be held low for at least 30 us after VDD and VREF have reached their values, the shortest wait in steps of 10 us that gave the right first code of code 20 at every corner. The powerup testbench releases RST_N after that wait (benches/powerup.py, WAIT), converts code 20 and gives the project row powerup_first_code at every corner. The row holds the first code to the code that convert gives for the same input at the same corner, which is the ideal code 20, so it allows no error:

| Corner | First code | Error | VCM at the first track cycle | XN lowest | CPU of the ngspice run | Whole testbench |
|---|---|---|---|---|---|---|
| typ | 20 | 0 LSB | 0.3982 V | -0.178 V | 182 s | 3.5 CPU-minutes |
| slow_cold | 20 | 0 LSB | 0.3690 V | -0.185 V | 170 s | 3.4 CPU-minutes |
| fast_hot | 20 | 0 LSB | 0.4277 V | -0.120 V | 183 s | 3.7 CPU-minutes |

The whole testbench includes the trim search on the static DAC (27 to 35 s), which gives the word that convert uses (16 at every corner). The 30 us leave no margin at fast_hot beyond the 10 us step of the search: a user who needs the first result should keep to it, or discard the first conversions.

## Run time

The clock runs through the wait, so every microsecond of wait costs about 215 time points (about 95 within 40 ns of each edge) and about 2 s of CPU at fast_hot; a run with no wait took 95 to 110 s, with 30 us 170 to 183 s, with 150 us 459 s. The time-step guard covers only the ten decisions of the first conversion. CMP_EN holds the comparator in reset through the wait, so no decision is taken there, and a guard on every falling edge would only cost: at typ with a 20 us wait (code 1003), 288.8 s of CPU with a guard on every falling edge against 189.9 s with the guard on the decisions only, with the same code and the same VCM.

## Run

```
signoff sim signoff/sar10.toml powerup --corner typ --out build/signoff/powerup_typ
```

and the same with `--corner slow_cold` and `--corner fast_hot`. The other waits and inputs of the tables came from earlier versions of the testbench, which read the wait, the code and the guard from the environment. The signed-off testbench now has no such switch, and a search runs in a configuration of its own outside CI, for example:

```
signoff sim doc/searches/powerup.toml powerup_search --corner fast_hot --at wait_us=20 --out build/signoff/powerup20
```

`--at code=1003` sets the input and `--at guard_every=1` the guard on every falling edge. On the revision that holds the row to the code of convert (design review, R28), that run gave code 21 at fast_hot with a wait of 20 us, which misses the row. The comparison of XP - XN with the convert deck came from a copy of the powerup deck at fast_hot with XP and XN written out.
