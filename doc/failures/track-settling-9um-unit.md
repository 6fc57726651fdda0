# Track settling missed at slow_cold after the unit grew to 9 x 9 um

## What failed

The track testbench at slow_cold gave a settle_error_lsb of 0.735 LSB against the limit of 0.5 LSB (full-scale step -0.735, to mid-scale from code 1003 +0.554, from code 20 -0.529). This is the schematic with the shared predriver and the wider slice switches. A copy of the same deck with the slices of the previous revision (3 um and 6 um switches, one predriver in each slice) gave 0.752 LSB. With the 7 x 7 um unit the error was 0.012 LSB.

## Cause

The top plates settle too slowly. At slow_cold XP starts 0.18 V above VCM when track begins and falls with a time constant of about 150 ns, so it is still 1.1 mV above VCM at the sampling instant (0.45115 V against 0.45008 V). The top-plate switches (about 30 kOhm) were sized for 2.4 pF on each X, and the 9 x 9 um unit has about 1.65 times the capacitance of the 7 x 7 um one. The slice switches are not the limit, since making them 1.5 times wider moved the error by only 0.02 LSB.

## Fix

None yet. The top-plate switches need about 1.7 times their conductance, or the top plates a longer track time, while the off-current at fast_hot stays under 0.5 nA (case R3 of the design review). Until then the track_settling row is missed at slow_cold.

## Run

```
signoff sim signoff/sar10.toml track --corner slow_cold --out build/signoff/track_sc
```

The comparison with the previous slices and the X waveform came from copies of that run's deck, run alone in ngspice.
