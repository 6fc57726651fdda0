# Trim step over its 0.27 LSB margin at slow_cold

## What was missed

With bit 0 drawn as three 1.6 um MIMs in series and bit 1 as two 1.67 um MIMs in series, the trim step of the extracted array was 0.262 LSB at typ, 0.273 LSB at slow_cold and 0.265 LSB at fast_hot (dacstatic, clean-clone CI run of that revision). The specification's limit of 0.3 LSB was met at every corner, but the margin aimed for, at most 0.27 LSB, was missed at slow_cold by 0.003 LSB. The trim range was 3.62 to 3.70 LSB against the 3.3 LSB aimed for.

## Cause

The drawn series strings of the bank lose weight to the parasitic of their inner nodes, so bits 0 and 1 are not exactly binary. The largest step falls either where bit 0 is added (word 2 to 3) or at a carry into bit 1 or bit 2 (word 5 to 6 is w1 - w0, word 3 to 4 is w2 - w1 - w0), and moving bit 0 trades one against the other. Bit 1 as two 1.67 um MIMs in series weighed 0.486 of bit 2 instead of 0.5, which left no size of bit 0 that made both kinds of step small.

The corners pull apart because the MIM capacitance follows the corner (0.9 times typical at fast_hot, 1.1 times at slow_cold) while the extracted wiring does not. A string therefore loses the most weight at fast_hot, where the carry steps are the largest. At slow_cold, word 3 reads about 0.01 LSB below the trend of the other words, so the step from word 2 to 3 is the largest there, about 0.01 LSB above the other steps that add bit 0.

## What was tried

Nominal arrays, extracted, in the static DAC testbench (`signoff sim signoff/sar10.toml dacstatic --corner CORNER --samples 0`), every variant passing DRC and LVS in `signoff run signoff/cdac.toml`:

| Bit 0 | Bit 1 | Step typ | Step slow_cold | Step fast_hot |
|---|---|---|---|---|
| four 1.67 um MIMs in series | two 1.67 um in series | 0.326 | | |
| three 1.6 um in series | two 1.67 um in series | 0.262 | 0.273 | 0.265 |
| three 1.57 um in series | two 1.67 um in series | 0.269 | 0.263 | 0.276 |
| three 1.57 um in series | one 1.17 um MIM | 0.297 | 0.287 | 0.306 |
| three 1.6 um in series | two 1.7 um in series | 0.261 | 0.272 | 0.260 |
| three 1.57 um in series | two 1.7 um in series | 0.260 | 0.262 | 0.264 |

A single 1.17 um MIM overshoots, because its 1.64 um TopMetal1 plate adds capacitance beyond the MIM. Two 1.7 um MIMs in series first broke rule TM1.b, because the strap from each bottom plate to the next top plate ended at a fixed distance from the capacitor's outer edge and came within 1.63 um of the larger top plate. With the straps redrawn, the larger bit 1 brought every carry step to 0.254 LSB or less, and the steps that add bit 0 became the largest at every corner. Bit 0 was then cut from 1.6 to 1.57 um, which balances the two kinds of step.

## Fix

The design now uses the last row of the table on both sides: bit 0 is three 1.57 um MIMs in series and bit 1 is two 1.7 um MIMs in series. The core script ends each TopMetal1 strap of a series string 1.645 um from the top plate beside its via, so every capacitor size keeps TM1.b, and starts the X strap of a series bit at its first top plate.

| Corner | Trim step | Trim range | Boundary error at word 16 | Boundary error trimmed | Trim word | Largest step |
|---|---|---|---|---|---|---|
| typ | 0.2600 LSB | 3.692 LSB | 0.001 LSB | 0.001 LSB | 16 | word 5 to 6 |
| slow_cold | 0.2618 LSB | 3.708 LSB | 0.033 LSB | 0.033 LSB | 16 | word 2 to 3 |
| fast_hot | 0.2637 LSB | 3.623 LSB | 0.087 LSB | 0.087 LSB | 16 | word 5 to 6 |

The figures come from one nominal run per corner of `signoff sim signoff/sar10.toml dacstatic --corner CORNER --samples 0` on the extracted array. `signoff run signoff/cdac.toml` ends with SIGNOFF PASS on this layout, with no DRC violation and 202 devices and 40 ports matched in LVS. The row is off the pending list.
