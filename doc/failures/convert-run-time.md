# Whole-converter testbench over its CPU budget

## What failed

The plan allows 10 minutes on one thread for eight conversions of the whole converter at slow_cold. At typ, one ngspice run of nine conversions (a warm-up and the eight test inputs) did not finish in 30 minutes of CPU with a 2 ns print step, and took 23.5 minutes with a 10 ns step and reltol = 1e-3.

## Cause

About 590 PSP transistors are evaluated at every Newton iteration, and 90 % of the run time is device evaluation. Because the controller runs as an XSPICE d_cosim device, ngspice lowers trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), so the time step stays near 10 ps for several nanoseconds after every clock edge. Twelve sampling slices of 32 transistors each make up two thirds of the devices.

## What was tried

The runs below convert the inputs 1003 and 20 at typ, except the first, which converts all nine inputs.

| Options | CPU | Codes |
|---|---|---|
| reltol 1e-3, trtol 1 (nine conversions) | 23.5 min | all exact |
| reltol 1e-4, trtol 1 | about 10 min | 1003, 20 |
| reltol 1e-4, trtol 7 (set xtrtol=7) | 6.3 min | 1003, 20 |
| reltol 1e-3, trtol 7 | 4.0 min | 991, 13 |

The last line shows that the time-step control is what keeps the charge on the floating top plates, so the testbench keeps the configuration's reltol of 1e-4 and the trtol of 1 that ngspice sets.

## Fix

None for the CPU time. The convert testbench splits the eight inputs into four runs of two conversions, which start in parallel, one ngspice thread each. The CPU time stays over the plan's budget, but a corner takes the wall time of one run. Sharing the break-before-make predriver between the sampling slices of a side would remove about 250 transistors, and is left for a change of the architecture with its own review.
