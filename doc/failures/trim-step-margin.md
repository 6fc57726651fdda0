# Trim step over its 0.27 LSB margin at slow_cold

## What is missed

The trim step of the extracted array is 0.262 LSB at typ, 0.273 LSB at slow_cold and 0.265 LSB at fast_hot (dacstatic, clean-clone CI run of this revision). The specification's limit of 0.3 LSB is met at every corner, but the margin aimed for, at most 0.27 LSB, is missed at slow_cold by 0.003 LSB. The trim range is 3.62 to 3.70 LSB against the 3.3 LSB aimed for.

## Cause

The drawn series strings of the bank lose weight to the parasitic of their inner nodes, so bits 0 and 1 are not exactly binary. The largest step falls either where bit 0 is added (word 2 to 3) or at the carry into bit 2 (word 3 to 4, step w2 - w1 - w0), and moving bit 0 trades one against the other. Bit 1 (two 1.67 um MIMs in series) weighs 0.486 of bit 2 instead of 0.5, which leaves no size of bit 0 that makes both steps small.

## What was tried

Nominal arrays, extracted, in the static DAC testbench (`signoff sim signoff/sar10.toml dacstatic --corner CORNER --samples 0`), every variant passing DRC and LVS in `signoff run signoff/cdac.toml`:

| Bit 0 | Bit 1 | Step typ | Step slow_cold | Step fast_hot |
|---|---|---|---|---|
| four 1.67 um MIMs in series | two 1.67 um in series | 0.326 | | |
| three 1.6 um in series | two 1.67 um in series | 0.262 | 0.273 | 0.265 |
| three 1.57 um in series | two 1.67 um in series | 0.269 | 0.263 | 0.276 |
| three 1.57 um in series | one 1.17 um MIM | 0.297 | 0.287 | 0.306 |

Two 1.7 um MIMs in series for bit 1 broke rule TM1.b in the bank, so that route needs the bank's TopMetal1 straps moved. A single 1.17 um MIM overshoots, because its 1.64 um TopMetal1 plate adds capacitance beyond the MIM. The design keeps the second row.

## Fix

None yet. Redrawing bit 1's straps so that its MIMs can grow by about 1.5 %, or drawing bit 1 as two parallel halves of a string, is the next step. The row stays on the pending list as a project row with its figure.
