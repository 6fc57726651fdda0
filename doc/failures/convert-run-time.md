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

The testbench now holds the clock for 150 us before its first conversion, so that VCM settles (see the note on VCM's start-up in the convert testbench). The quiet 150 us was thought to add little, because the circuit does not switch there; the split below shows that it costs about a fifth of a run. In the clean-clone CI run of commit 8371160, with the 200 ps guard, the four runs of two conversions took 278 to 300 s of CPU each and the trim search 22 to 25 s, 19.5 to 19.9 CPU-minutes a corner in all, which meets the 20 CPU-minutes aimed for with little to spare. A clean-clone CI run of commit effeb48, before the controller's clock gating, gave 254 to 268 s a run. Both are about half the 479 to 491 s of the guard row above, and the reason for that difference was not investigated. The next section gives what was found since.

## Where the time of a run goes, and the guard on the deciding edges only

The aim was to bring the convert testbench to about 8 CPU-minutes a corner, after the last full sign-off run had charged it 97 CPU-minutes (four runs of 463 to 485 s a corner) and the power testbench, on the same deck, 14. It did not get there: the change below cuts the work of a run by 10 % (Newton iterations), and a corner took 15 to 16 CPU-minutes in the runs below, on a machine shared with other jobs.

### CPU time depends on the load, iterations do not

The same deck of the inputs 1003 and 20 at typ took 217.6 s of CPU as the only run of its testbench and 228.5 s as one of four parallel copies, and the runs of one deck at one corner, whose Newton iterations differ by under 2 %, spread over 206 to 235 s at typ in the runs of this step, with other work trees' jobs on the same 8 cores. The 463 to 485 s of the last full sign-off run, against 278 to 300 s for the same code in the run before, is therefore most likely contention with the other testbenches that `signoff run` starts at once, not the deck; that was not measured. The figures below give the Newton iterations and accepted time points, which do not depend on the load, next to the CPU time of runs made side by side.

### Split of one run before the change

Deck of the inputs 1003 and 20 at typ as the testbench wrote it at commit 66a88b0, run with `rusage all` after the `tran` and XP, XN saved: 228.5 s of CPU, 104 219 Newton iterations, 35 264 accepted and 3 755 rejected time points.

| Where | Measured by | Figure |
|---|---|---|
| device evaluation | `perf record` on the same run, by library | PSP103 (psp103.osdi) 64 %, libm (its pow, log and exp) 16 %, ngspice itself 18 % (matrix load, factor 1 %, solve), OpenMP runtime 0.6 %, r3_cmc 0.3 % |
| controller under d_cosim | the same profile | Icarus (libvvp, ivlng) and the bridges (digital.cm) 0.2 %. The events cost through the time points that they cause, not in themselves: 7 243 time points fall within 35 ns after the 27 rising clock edges, 265 an edge, 171 of them within the 2 ns in which the controller's outputs and the kit's buffers switch |
| operating point | iterations before the transient | 3 161 iterations, about 5 s: dynamic gmin, true gmin and source stepping fail, then the transient operating point succeeds. Skipping the first three (`noopiter gminsteps=0 srcsteps=0`) made the transient operating point fail |
| start and the 150 us hold | the same deck stopped at 153.4 us | 47.0 s, 18 500 iterations, 6 293 time points: 1 398 up to 1.2 us (the first pulse, the reset and the guard of its falling edge), 3 007 in the hold at the 50 ns bound, 1 645 in the guards of the two falling edges of the reset release |
| time-step guard | the same deck without the guard source | 144.7 s, 66 728 iterations, 16 541 time points, so the guard cost 84 s, 37 % of the run. Each of the 27 windows of 35 ns took about 690 time points: after every breakpoint ngspice restarts at first order with a step of a tenth of the distance to the next breakpoint, so a 200 ps grid gives four to five time points every 200 ps (16 to 88 ps steps) |
| coupling capacitors of the extracted array | the same deck with the 278 capacitors between two signal nodes of the core removed (evaluation only) | 218.7 s, 103 322 iterations, so 4 % |
| trtol that XSPICE forces | the deck already restores 7 with `set xtrtol=7` (see above); larger values, tried on the deck of the last row of the next table | xtrtol=10: 82 734 iterations, xtrtol=14: 78 222, against 87 004 at 7, with XP − XN unchanged within 0.0003 LSB. Not taken, since it loosens the step control beyond the simulator's default |
| saved vectors | the same deck without i(vdd) and i(vref) | the same 87 004 iterations; the CPU time moved within the spread of the load. Not taken, since the power testbench reads both |

In short: four fifths of the time is transistor evaluation, so the cost follows the Newton iterations, and these follow the time points. Of the time points, half were the guard, a fifth the rising edges, a tenth the hold.

### What was changed

The guard covers only the ten falling edges of each conversion at which the comparator decides, the trial cycles. At the other falling edges of a run (the first pulse, the two edges of the reset release and the two track cycles of each conversion, 7 of 27) CMP_EN holds the comparator in reset and no decision is taken. The guard is otherwise as R19 judged it: a step of at most 200 ps, on the same grid of breakpoints, for 35 ns after each of those edges. Nothing else changed: the sources, edges, loads, reltol, method, xtrtol, the 50 ns largest step and the 150 us hold are as before.

| Deck, inputs 1003 and 20 at typ, run four at a time | CPU | Iterations | Time points | Largest change of XP − XN at the 20 decisions |
|---|---|---|---|---|
| before (commit 66a88b0) | 228.5 s | 104 219 | 35 264 | reference |
| guard on the deciding edges (the change) | 199.8 s | 93 758 | 30 113 | 0.00002 LSB |
| the same with a 30 ns window | 184.4 s | 89 439 | 27 940 | 0.00017 LSB |
| 35 ns window and a 1 us largest step (no 50 ns bound anywhere) | 187.5 s | 87 503 | 26 972 | 0.0001 LSB |
| 30 ns window, a 1 us largest step, and breakpoints every 50 ns once the clock runs | 188.2 s | 87 004 | 26 702 | 0.0003 LSB |
| no guard at all (not usable, for the split) | 144.7 s | 66 728 | 16 541 | |

The three rows below the change were not taken, because each stopped on "Timestep too small" at slow_cold, within the first 2.5 ns of a rising clock edge, while the change converted the same inputs:

- the 30 ns window, in the run of the inputs 1003 and 20 at 163.5 us, while it converted all eight inputs at typ and fast_hot. At slow_cold, where the comparator is slowest, its latch nodes were VDD / 2 apart between 12.7 and 26.4 ns after the clock edge started, and OUT had settled by 26.8 ns, in all 80 decisions of the eight inputs, so 30 ns would have sufficed for the comparator;
- the two forms of a larger step in the hold, which cut its 3 000 time points to about 150, in the run of the inputs 700 and 511 at 157.5 and 175.5 us.

The failure follows the sequence of steps that leads up to a rising edge, which every change of the guard or of the step bound moves (by femtoseconds to tens of picoseconds at each time point, with the same count of points a cycle within a few), and ngspice records no cause. The former deck and the change happened to pass at every corner. The failure is a hazard of the deck as a whole: a change of the step sequence needs a run at every corner before it is trusted.

A settled start with a shorter hold was not found: d_cosim posts no output during the operating point, so the first clock pulse always moves every bottom plate and kicks VCM, whatever the initial state of the analog nodes. A smooth guard (a 400 MHz sine on a 1 pF bench node, on only in the windows) held a standalone deck to steps of 42 to 206 ps with 380 time points a 35 ns window, about half the grid's, but it is not the step that R19 judged and was not taken.

The change, checked on all four runs at typ against copies of the former deck, with XP and XN saved and read 3 ns before CLK falls in each bit cycle (80 decisions):

| Inputs | Codes before and after | Largest change of XP − XN | Smallest \|XP − XN\| at a decision | Iterations before, after |
|---|---|---|---|---|
| 1003, 20 | 1003, 20 | 0.00002 LSB | 0.76 mV | 104 219, 93 758 |
| 150, 888 | 150, 888 | 0.00002 LSB | 0.79 mV | 104 454, 94 120 |
| 333, 512 | 333, 512 | 0.00006 LSB | 0.72 mV | 105 867, 95 534 |
| 700, 511 | 700, 511 | 0.00002 LSB | 0.72 mV | 105 273, 94 816 |

The largest change, 0.00006 LSB, is far below the 0.016 LSB judged acceptable before and the comparator's resolution of 0.25 mV (0.14 LSB in these units). The work of a run fell by 10 % (10 000 to 10 500 iterations of about 105 000), which is what the seven unguarded windows of about 700 time points and two iterations each account for.

### The testbench at the three corners after the change

| Corner | Codes of the eight inputs | model_delta_lsb | LP | LN | VCM at the first track cycle | CPU of the runs of 1003 and 20, 150 and 888, 333 and 512, 700 and 511 | Trim search | Whole testbench |
|---|---|---|---|---|---|---|---|---|
| typ | all exact | 0 | 0.044 to 0.835 V | 0.063 to 0.867 V | 0.4493 V | 213.7, 206.0, 223.0, 222.5 s | 23.1 s | 14.9 CPU-minutes |
| slow_cold | all exact | 0 | 0.043 to 0.834 V | 0.065 to 0.861 V | 0.4490 to 0.4491 V | 228.6, 216.2, 255.3, 235.3 s | 25.2 s | 16.1 CPU-minutes |
| fast_hot | all exact | 0 | 0.045 to 0.836 V | 0.062 to 0.874 V | 0.4501 V | 260.5, 257.2, 223.4, 216.1 s | 23.0 s | 16.4 CPU-minutes |

The trim word was 16 and the model's production word 15 at every corner, since these runs predate the model's repair (design review, R23). The whole testbench is the user and system time of `signoff sim` (`/usr/bin/time -v`), with the model and the trim search. At typ, the same four runs with the 30 ns window had taken 182 to 223 s an hour earlier for 5 % fewer iterations, which again shows the spread of the machine. The testbench therefore stays at 14 to 16 CPU-minutes a corner in these runs, about twice the 8 minutes aimed for. What is left of a run is transistor evaluation at time points that the circuit's own edges require (the 20 guarded windows, 265 time points at each rising edge, the hold); a further cut needs a cheaper guard that a trip testbench judges as good as the 200 ps grid, or a looser step control than the default, and neither was taken here.

The power testbench builds its decks with the same function and was run once at typ after the change: total 2.666 uW (VDD 0.262, VREF 1.069, controller 1.334 uW), against 2.67 uW before; its two runs of two conversions took 252.5 and 262.7 s of CPU, and the whole testbench with the controller's flow 10.3 CPU-minutes (`signoff sim signoff/sar10.toml power --corner typ --samples 0`).

### Runs

The whole testbench: `CONVERT_PARALLEL_RUNS=2 /usr/bin/time -v signoff sim signoff/sar10.toml convert --corner typ --samples 0 --out build/signoff/after_typ`, and the same with `--corner slow_cold` and `--corner fast_hot`, the two run side by side. The split and the comparisons come from copies of the deck that the testbench writes, with `rusage all`, `print length(time)` and `wrdata` of XP and XN added after the `tran`, run with `ngspice -b` in the run folder with the folder's `.spiceinit` (SPICE_USERINIT_DIR), four at a time; the profile from `perf record -F 200 ngspice -b` on the former deck.

## A bench pull of VCM in place of the 150 us hold

The hold of 150 us cost about a fifth of each run. The deck now pulls VCM to half of VREF through 10 kOhm from the operating point on, with a bench current source on VCM whose envelope fades from 1 to 0 between 4 and 6 us, so the kick of the first clock pulse is taken back within a few microseconds and the pull carries no current once the converter converts. The running clock starts after a hold of 20 us, so the first track cycle is at 23.5 us. The power-up testbench has no pull and still shows the divider's own settling.

A hold of 10 us with the same pull converted every input at typ but stopped on "Timestep too small" at slow_cold, at the rising clock edge at 18.5 us of the run of the inputs 150 and 888, the hazard described above. The 20 us hold converted every input at every corner, with the comparator and the capacitor core extracted:

| Corner | Codes of the eight inputs | VCM at the first track cycle, 150 us hold | VCM at the first track cycle, pull and 20 us hold | CPU of the four runs, pull |
|---|---|---|---|---|
| typ | all exact | 0.4493 V | 0.4499 V | 180 to 185 s |
| slow_cold | all exact | 0.4491 V | 0.4499 V | 167 to 175 s |
| fast_hot | 1003 converts as 1002, the rest exact, as with the 150 us hold | 0.4501 V | 0.4500 V | 182 to 186 s |

The 150 us hold left VCM 0.6 to 0.8 mV short of its final value at typ and slow_cold, which the pull does not. The runs with the 150 us hold on the same revision took 214 to 229 s at typ, 168 to 174 s at slow_cold and 211 to 229 s at fast_hot, on a machine with other runs beside them, so the saving is not known more closely than the spread of the load.

Runs: `signoff sim signoff/sar10.toml convert --corner typ`, and the same at slow_cold and fast_hot, once with each deck.

### The pull with the comparator's schematic

The pull was also checked with the comparator simulated from its schematic and the capacitor core extracted, as in the earlier tables of this note, so that the comparator's layout offset does not enter the comparison. Every code was exact at every corner, and no run stopped on "Timestep too small".

| Corner | VCM at the first track cycle, 150 us hold, pull | LP, 150 us hold, pull | LN, 150 us hold, pull | CPU of the four runs, 150 us hold, pull | Whole testbench, 150 us hold, pull |
|---|---|---|---|---|---|
| typ | 0.4493 V, 0.4499 V | 0.0438 to 0.8345 V, 0.0444 to 0.8350 V | 0.0626 to 0.8665 V, 0.0631 to 0.8671 V | 198.0 to 221.5 s, 179.6 to 194.1 s | 14.6, 12.9 CPU-minutes |
| slow_cold | 0.4491 V, 0.4499 V | 0.043 to 0.834 V, 0.0440 to 0.8343 V | 0.065 to 0.861 V, 0.0660 to 0.8615 V | 216.2 to 255.3 s, 158.5 to 163.4 s | 16.1, 11.4 CPU-minutes |
| fast_hot | 0.4501 V, 0.4500 V | 0.045 to 0.836 V, 0.0453 to 0.8356 V | 0.062 to 0.874 V, 0.0614 to 0.8740 V | 216.1 to 260.5 s, 165.9 to 171.3 s | 16.4, 12.0 CPU-minutes |

The typ figures of the 150 us hold come from a run on the revision before the pull, on the same machine, and the slow_cold and fast_hot figures from the table of the guard above. The CPU times still carry the spread of the load, but the time points do not: at typ a run has 27 539 to 27 909 of them with the pull and 30 113 to 30 463 with the 150 us hold.

VCM now sits 0.6 mV (typ) and 0.8 mV (slow_cold) above its value with the 150 us hold, because that hold ended at five time constants. In the typ run of the inputs 1003 and 20 with the hold, VCM followed 0.44979 V − 19.4 mV · exp(−t / 31 us) from 40 us on, so it was still 0.5 mV short at the first track cycle. The pull leaves VCM at half of VREF, and the divider alone gives 0.44999 V there at typ. The 0.2 mV between the two is the leakage of the nodes on VCM, which VCM then follows with the divider's time constant. At fast_hot the hold lasted eight time constants, and both decks agree within 0.1 mV.

The power testbench builds its decks with the same function. With the pull, it gave 2.665 uW in all at typ (VDD 0.262, VREF 1.069, controller 1.334 uW), against 2.666 uW in the run of the guard above, and its two runs took 198.3 and 198.7 s of CPU.

Runs, with the comparator's `layout` line taken out of the configuration: `CONVERT_PARALLEL_RUNS=2 /usr/bin/time -v signoff sim signoff/sar10.toml convert --corner typ`, the same with `--corner slow_cold` and `--corner fast_hot`, one corner at a time, and `signoff sim signoff/sar10.toml power --corner typ --samples 0`. The fit of VCM comes from a copy of the typ deck of the 150 us hold stopped at 153.6 us with `wrdata` of VCM, and the divider's value from an operating point of vcmgen alone on 0.9 V.
