# Track settling missed at slow_cold after the unit grew to 9 x 9 um

## What failed

With the 9 x 9 um unit and the earlier top-plate switches, the track testbench at slow_cold gave settle_error_lsb = 0.735 to 0.752 LSB against the 0.5 LSB limit (full-scale step -0.735, to mid-scale from code 1003 +0.554, from code 20 -0.529). Every bottom plate was within 0.1 mV of its target at the sampling instant, while XP sat at 0.45103 V and XN at 0.44977 V. With the 7 x 7 um unit the same testbench gave 0.012 LSB. The review of the unit change predicted this case before the run.

## Cause

X settles to VCM only through its top-plate switch, which carries the whole sampled charge. Those switches (NMOS 0.7 um, PMOS 1.4 um, about 29 kOhm at slow_cold) were sized for 2.4 pF on each X, and the 9 x 9 um unit brings about 3.8 to 4.6 pF. XP starts 0.18 V above VCM when track begins and falls with a time constant of about 150 ns, so it is still 1.1 mV above VCM at the sampling instant. Widening the slice switches 1.5 times moved the error by only 0.02 LSB.

## Fix

The top-plate switches are 1.4 times wider (NMOS 1.0 um, PMOS 2.0 um, L = 0.13 um, about 20 kOhm at slow_cold). The width is a compromise with leakage at fast_hot, which grows with it.

| Top-plate switch | settle_error_lsb, slow_cold | hold_leak_na, fast_hot | hold_error_lsb, fast_hot |
|---|---|---|---|
| 0.7 / 1.4 um | 0.743 | 0.290 | 0.140 |
| 1.0 / 2.0 um, 1.4 times wider | 0.014 | 0.429 | 0.206 |
| 1.16 / 2.3 um, 1.65 times wider | 0.002 | 0.507 | 0.244 |
| two NMOS of 2.3 um in series, PMOS 2.3 um | 0.001 | 0.404 | 0.195 |

The leakage budget allows 0.5 nA and 0.25 LSB. The 1.65 times wider switch meets it by only 0.006 LSB. The stacked NMOS settles and leaks less than the 1.4 times wider single device, but it is a change of the switch's topology with four times the gate load on its drivers, and the single device already leaves 30 times the settling margin, so the single device was kept.

## Runs

Schematic, 9 x 9 um array, the input multiplexer 1.5 times wider, the earlier slices:

```
signoff sim signoff/sar10.toml track --corner slow_cold --out build/signoff/track_sc
signoff sim signoff/sar10.toml hold --corner fast_hot --out build/signoff/hold_fh
```

The other rows of the table came from scratch copies of the project with only cells/topsw.spice changed.
