# Whole-converter testbench over its CPU budget

## What failed

The plan allows 10 minutes on one thread for eight conversions of the whole converter at slow_cold. At typ, one ngspice run of nine conversions (a warm-up and the eight test inputs) did not finish in 30 minutes of CPU with a 2 ns print step, and took 23.5 minutes with a 10 ns step and reltol = 1e-3. The convert testbench at typ, split into four runs of two conversions, took 33.0 CPU-minutes in all (`signoff sim signoff/sar10.toml convert --corner typ`, schematic, the trim search and the model included), or 8 minutes a run.

## Cause

About 590 PSP transistors are evaluated at every Newton iteration, and 90 % of the run time is device evaluation. Because the controller runs as an XSPICE d_cosim device, ngspice lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), so the time step stays near 10 ps for several nanoseconds after every clock edge. Of the 25500 accepted time points of one run, about 19000 fall within 25 ns of a clock edge. Twelve sampling slices of 32 transistors each made up two thirds of the devices.

## What was tried

The runs below convert the inputs 1003 and 20 at typ. The first group of rows comes from the first version of the slices, with one run of nine conversions in the first row.

| Options | CPU | Codes |
|---|---|---|
| reltol 1e-3, trtol 1 (nine conversions) | 23.5 min | all exact |
| reltol 1e-4, trtol 1 | about 10 min | 1003, 20 |
| reltol 1e-4, trtol 7 (set xtrtol=7) | 6.3 min | 1003, 20 |
| reltol 1e-3, trtol 7 | 4.0 min | 991, 13 |

The rows below use the shared predriver (393 transistors in all) and reltol 1e-4. The X column gives the largest change of XP − XN at the ten decision instants of each conversion (3 ns before CLK falls) against the first row.

| Options | CPU | Codes | X change |
|---|---|---|---|
| trtol 1, 10 ns step (the former settings) | 5.2 min | 1003, 20 | reference |
| trtol 7, latch given a .nodeset | 3.7 min | 1003, 20 | 0.0004 LSB |
| the same with a 50 ns step | 3.7 min | 1003, 20 | 0.0004 LSB |
| trtol 7, 50 ns step, OUT set by .ic, abstol 1e-11 | 3.6 min | 1003, 20 | 0.0005 LSB |
| trtol 7, 50 ns step, OUT and its complement set by .ic, 1 us shorter (the settings now used) | 3.1 min | 1003, 20 | 0.016 LSB |
| the same with chgtol 1e-15 | 2.2 min | 1003, 20 | 0.016 LSB |
| trtol 7, 50 ns step, OUT and its complement set by .ic, chgtol 1e-14 | 1.6 min | 1003, 20 | 0.016 LSB |

The step control therefore does not set the held charge, as long as reltol stays at 1e-4. The 0.016 LSB of the last three rows comes from the operating point, not from the time step. Unless both latch nodes are set, ngspice fails gmin and source stepping and takes a transient operating point, which leaves VCM 17 uV low (0.449962 against 0.449979 V), and VCM then settles through its divider with an 11 us time constant.

With trtol 7 alone, the operating point failed. The comparator's set-reset latch has no preferred state there, each transient operating point left OUT on another side of the input bridge's threshold, and the event loop redid the operating point until it gave up after 465 s ("Convergence problems at node (xdut.cmp_d)"). A .nodeset on the latch got through at trtol 7 but failed in the same way at trtol 1. Setting OUT low and its complement high with `.ic` gives a plain Newton operating point at typ and slow_cold, and one transient operating point at fast_hot, for trtol 1 and 7 and chgtol 1e-16 and 1e-14 alike. Setting OUT alone failed in one of those twelve cases.

A larger chgtol is not used. With chgtol 1e-14 and a 50 ns step, the comparator alone (the offset deck) flipped its latch at 24 clock edges of 60, as in the note on the latch flip. With chgtol 1e-15 it made no spurious flip at typ and fast_hot, but stopped on "Timestep too small" at slow_cold.

## Fix

The sampling slices share one break-before-make predriver (cells/predriver.spice), which removes 194 transistors. The convert deck sets xtrtol=7, sets the comparator's output latch at the operating point, takes a 50 ns largest step, releases RST_N at 0.6 us so that the first track cycle starts at 3.5 us instead of 4.5 us, and stops 0.15 us after the last EOC instead of 0.7 us. The environment variable CONVERT_PARALLEL_RUNS limits the parallel runs (four by default).

The convert testbench at typ with these changes took 12.7 CPU-minutes in all (four runs of 177 to 187 s, a trim search of 26 s and the model), with every code exact (20, 150, 333, 511, 512, 700, 888, 1003), trim word 16 and model codes equal. LP stays between 0.059 and 0.858 V and LN between 0.072 and 0.917 V, against 0.059 to 0.858 and 0.071 to 0.914 V before. The same testbench took 12.5 CPU-minutes at slow_cold and 13.7 at fast_hot, with every code exact at both. The former settings were not run at those two corners, so the earlier fast_hot codes of 21 and 1002 for the inputs 20 and 1003 have no comparison on this revision.

## Run

```
CONVERT_PARALLEL_RUNS=2 /usr/bin/time -v signoff sim signoff/sar10.toml convert --corner typ --out build/signoff/new_typ
```

The same command with `--corner slow_cold` and `--corner fast_hot` gave the other two corners, and the former figure of 33.0 CPU-minutes came from it on the previous revision.

The two-conversion rows came from copies of the convert deck for the inputs 1003 and 20 with XP and XN saved, run alone with one ngspice thread each.

## The comparator's decision window

A review of these settings showed that the 50 ns largest step also held while the comparator integrates, where a trip testbench of the comparator alone decided inputs of a few millivolts wrongly (design review, R19). The deck now forces a step of at most 200 ps for 35 ns after each falling clock edge, through a bench source of breakpoints on its own node. With the guard the codes stay exact at typ and fast_hot, and a corner costs more again. The extracted array also adds to the time.

| Settings, extracted array | CPU of one run of two conversions, typ | Whole testbench, typ |
|---|---|---|
| no guard | 270 to 290 s | 19.5 CPU-minutes (clean-clone CI run) |
| 50 ps guard | 920 to 1010 s | about 67 CPU-minutes |
| 200 ps guard | 479 to 491 s | 33 CPU-minutes |

The 200 ps guard is kept. The testbench is therefore over the 20 CPU-minutes a corner that was aimed for, and the row stays on the pending list. A guard only on the ten deciding edges of each conversion, instead of every falling edge, would save about a quarter of the guard's cost.

## With VCM settled before the first conversion

The testbench now holds the clock for 150 us before its first conversion, so that VCM settles (see the note on VCM's start-up in the convert testbench). The quiet 150 us adds little, because the circuit does not switch there. In the clean-clone CI run of commit 8371160, with the 200 ps guard, the four runs of two conversions took 278 to 300 s of CPU each and the trim search 22 to 25 s, 19.5 to 19.9 CPU-minutes a corner in all, which meets the 20 CPU-minutes aimed for with little to spare. A clean-clone CI run of commit effeb48, before the controller's clock gating, gave 254 to 268 s a run. Both are about half the 479 to 491 s of the guard row above, and the reason for that difference was not investigated.
