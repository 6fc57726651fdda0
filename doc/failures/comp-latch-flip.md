# Comparator latch flipping at the clock edge in transient runs

## What failed

The first offset bench reported an offset of -23.9 mV for a comparator with no mismatch. Its OUT went high during the reset phase in some cycles (cycles 2, 5 and 9 of the ramp), while the input was 24 mV the other way, and the next decision cleared it again. Without a maximum time step, the same bench stopped at 99.5 us with "Timestep too small" on the VDD node.

## Cause

The fault is in the simulation, not the circuit. Just after CLK starts to rise, before the reset reaches the latch, ngspice accepted a single step of 0.26 ns in which the regenerated latch (lp, ln) and the set-reset latch changed state together. The step control of ngspice compares charge errors with chgtol, whose default of 10 fC is larger than the whole charge of a latch node of a few femtofarads at 1.2 V. The PSP devices on those nodes therefore never reject a step, and Newton can settle in the other stable state. A 1 fF wire load on each latch node did not help.

## Fix

Set `chgtol=1e-16` in the `.option` line of every deck that clocks the comparator. With it the offset bench made 140 cycles with no spurious flip, with or without a maximum step, and found the expected threshold near zero. A maximum step of 2 ns keeps the run at about 60 s per 140 cycles, against 150 s with no limit. The whole-converter benches need the same option, because the controller samples OUT at the rising edge where the flip happens.

## Run

```
signoff sim signoff/wip_comp.toml offset --corner typ
```

The failing runs used `tran 0.5n 110u 0 5n` and `tran 0.5n 252u` with the default chgtol.
