# Track settling over its limit at slow_cold after the array resize

## What failed

The track testbench at the crossing slow_cold_x (ss, 1.08 V, -40 C, wcs passives), which is the sign-off corner slow_cold under another name, gave settle_error_lsb = 0.752 against the 0.5 LSB limit. The worst case is the full-scale step. At its sampling instant every bottom plate was within 0.1 mV of its target, while XP was at 0.45103 V and XN at 0.44977 V, so the error sits on the top plates. The other crossings passed (0.171 LSB at ss_bcs_cold, 0.034 at ff_wcs_hot, 0.013 at fast_hot_low).

## Cause

Not checked yet. The array's unit grew from 7 x 7 to 9 x 9 um, about 1.65 times the capacitance on each top plate, while the top-plate switches and the input switches kept the sizes chosen for the smaller array. The last sign-off figure at slow_cold, 0.012 LSB, came from the smaller array. The comparator change of the same revision plays no part: the same deck with the earlier comparator gives 0.752 LSB as well.

## Fix

None in this revision. The switches are to be sized again for the 9 x 9 um array.

## Run

```
signoff sim doc/crossings/crossings.toml track --corner slow_cold_x --out build/crossings/slow_cold_x_track
```
