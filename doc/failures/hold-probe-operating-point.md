# False leakage of X from a failed operating point

## What failed

The first hold testbench with the array beside the top-plate switches gave 0.398 nA of leakage from X at fast_hot, against 0.290 nA for the same switches alone. With the switches taken out, X still drew 0.157 nA, and the current fell from 0.159 to 0.100 nA over the 3 us window. Taking out the cleared bank capacitors on X removed it (bit 3 alone carried 0.086 nA, bit 4, which was set, none).

## Cause

The testbench also held a probe array with L floating, to read the capacitance of X. The operating point failed on it (dynamic gmin, true gmin and source stepping all failed), and ngspice went on silently from a transient operating point. VCM, which comes from a 4.7 MOhm divider with 9.6 pF of decoupling, was then still ramping through the window, and the ramp reached X through the cleared bank capacitors, whose far plates sit at VCM. That current is displacement current, not leakage.

## Fix

The probe array holds L at VCM with a source, so every node of the deck has a DC path and the operating point converges without the transient fallback. A floating L would lower C_x by about 0.1 %. The gain from the sampled plates to X is taken from the current in the same probe, so the testbench needs no array with a floating X either. The hold and noise testbenches use the same probe. With it the leakage at fast_hot is 0.290 nA for the earlier switches and 0.429 nA for the switches that are 1.4 times wider.

## Run

```
signoff sim signoff/sar10.toml hold --corner fast_hot --out build/signoff/hold_fh
grep -c "Transient op" build/signoff/hold_fh/spec/hold/fast_hot/run.log
```

The second line must print 0. The bisection of the leakage path used copies of that run's deck with single devices removed.
