# Operating point of the whole converter never settles

## What failed

At the crossing fast_hot_low (ff, 1.08 V, 85 C), three of the four runs of the convert testbench stopped before the transient with "Too many analog/event-driven solution alternations" and a convergence problem at xdut.cmp_d, the output of the input bridge (a.xdut.aclock_in, port 3) that carries the comparator's OUT into the controller. The log shows the whole ladder of gmin stepping, source stepping and the transient operating point 41 times before ngspice gave up. At the last attempt OUT was at 7 uV and its complement at VDD, so no node was left metastable.

The failure is fragile. With the array at its present size (9 x 9 um units), all four runs at fast_hot_low happened to start, but the run of codes 1003 and 20 failed in the same way at the sign-off corner fast_hot (ff, 1.32 V, 85 C). With the earlier 7 x 7 um array it failed at fast_hot_low, as first seen.

## Cause

d_cosim posts no output during the operating point. Every controller output stays at 0 until the first time step, so the analog operating point is solved with TRK, TRK_TOP and CMP_EN low, a state that the controller never presents once it runs. With CMP_EN low the comparator is held in reset with both of its latch nodes (lp, ln) at VSS, and the NOR set-reset latch at the output has two stable states and no input that picks one.

ngspice alternates between the analog solution and the event-driven devices until no event output changes. After each analog solution the Newton pass of the next alternation did not converge from it, so the whole ladder ran again and settled the latch in the other state. The bridge of OUT, which has one threshold, then posted a new value at every alternation, and the loop ended at ngspice's limit of alternations, 41 here.

## Fix

The comparator clears OUT while EN is low: an inverter on EN drives an NMOS from OUT to VSS (cells/comp.spice). OUT is then defined at the operating point, in track and after reset. The controller reads OUT only at the rising clock edges of the bit cycles, while CMP_EN is high, and CMP_EN falls only after the edge that takes the last decision, so the clear changes no decision. No bridge or controller model was changed.

With the clear, the operating point needs one ladder at every corner. The runs below are the first run of convert (codes 1003 and 20) stopped at 0.3 us, on the schematic, with the controller under d_cosim. A count above one means that the ladder was repeated.

| Corner | Ladders before | Ladders after | Ended by (after) |
|---|---|---|---|
| typ | 2 | 1 | transient operating point |
| slow_cold, slow_cold_x | 1 | 1 | dynamic gmin stepping |
| fast_hot | 41, failed | 1 | transient operating point |
| fast_hot_low | 1 | 1 | transient operating point |
| fast_hot_low, 7 x 7 um array, codes 150 and 888 | 41, failed | 1 | transient operating point |
| ss_bcs_cold | 1 | 1 | dynamic gmin stepping |
| ff_wcs_hot | 1 | 1 | transient operating point |

Note that gmin and source stepping still fail at the fast corners and at typ, where the transient operating point finishes the job. The top plates and the bank nodes float at the operating point, held only by leakage and the 1 TOhm rshunt, which is the likely reason. At typ the transient operating point leaves VCM at 0.326 V, and VCM is at 0.421 V at the end of the first track cycle (4.49 us). Before the change, gmin stepping gave VCM at 0.450 V, and it was at 0.471 V at the same instant. Either way VCM settles through its divider over tens of microseconds, so the first conversion samples 20 to 30 mV away from VREF / 2.

## Run

```
CONVERT_PARALLEL_RUNS=2 signoff sim doc/crossings/crossings.toml convert --corner fast_hot_low --out build/crossings/fast_hot_low_convert
```

It converted all eight inputs exactly (code_error_lsb = 0, model_delta_lsb = 0, trim word 16). At fast_hot, the run of codes 1003 and 20 that had failed now starts and converts them to 1002 and 20 (`CONVERT_GROUPS=0 signoff sim signoff/sar10.toml convert --corner fast_hot --out build/signoff/fast_hot_convert_g0`). At typ the whole testbench still converts all eight inputs exactly (`CONVERT_PARALLEL_RUNS=2 signoff sim signoff/sar10.toml convert --corner typ --out build/signoff/typ_convert`).

The failures were reproduced with `ngspice -b` on scratch copies of the decks that the testbench writes at fast_hot_low (trim word 16): the run of codes 150 and 888 in full with the 7 x 7 um array, and the table's runs with their `tran` line cut to `tran 10n 0.3u`. Before the fix, the four runs at fast_hot_low on the 9 x 9 um array started and converted their inputs exactly.
