# Static DAC at slow_cold reads code 0 wrong

## What failed

dacstatic at slow_cold (ss, 1.08 V, -40 C) gave a boundary error of -6.4 LSB at word 16, a trim step of 7.4 LSB and a worst single step of 22 LSB, against 0.075, 0.285 and 0.385 LSB at typ. The search sweep of the same run, at 1.2 V and 27 C on the ss models, was clean. Only the reading of code 0, the first code of each trim word, was wrong: XN sat 7 to 13 mV too high. Word 0, which follows the operating point, read correctly, and word 17, which follows code 256 instead of code 512, was much less wrong.

## Cause

The testbench released the top plates 0.4 us after it returned the plates to the track pattern, while the converter keeps them at VCM for the whole first track cycle (1 us). This is a testbench fault. The array is not at fault.

Code 0 was the only code that followed code 512. From code 512 to the track pattern, bits 5 to 8 fall on their small drivers before bit 9 (16 units on one driver) has risen. XN first drops to 0.08 V, the top-plate switch charges it from VCM, and bit 9 then lifts it to 0.59 V. Above VCM at slow_cold the NMOS of the switch has only 0.63 V of gate drive and the PMOS is off, so XN returns to VCM with a time constant of about 100 ns. When the switch opened, XN was still 5 mV above VCM, and that charge stayed on XN through the code. The other codes follow codes that leave X near VCM, and carried under 0.5 mV.

The following were ruled out:

- A change of trim word. A second code 0 after code 512, with no change of word, read the same wrong value, and with the full reset cycle the first and second readings agree within 0.01 mV.
- The bank well NW. It dips to 0.66 V for a few ns when a trim bit falls, because the well tie follows the falling rail until the trim buffer switches, and it is back at VDD long before the top plates open. The trim word is static in operation, so this never happens in the converter.
- The ngspice session. A run of the corner sweep alone gave the same figures.
- The size of the bank switches. The array with the earlier 0.3 um switches gave the same figures.

## Fix

Each slot of the testbench now follows the conversion cycles: one cycle in the track pattern with the top plates at VCM, one cycle with the top plates floating, and one cycle on the code, read 10 ns before its end. One cycle after the plates return to the track pattern, every top node at slow_cold is within 0.01 mV of VCM, also after code 512. The converter's own track error at the sampling instant is judged by the track testbench.

The longer slot costs no more CPU time, because ngspice spends its time on the edges. To keep one run under 2 CPU minutes, the testbench also reads fewer slots:

- Every word is read at codes 0, 31 and 992. Code 512, which gives the LSB, is read once at mid-code, because the bank moves the LSB at X by about 1e-5 of itself.
- The search sweep at 1.2 V and 27 C reads words 0, 1, 2, 4, 8, 16 and 31. The other words come from a bit model, in which each set bit adds its own step and each pair of set bits adds the product of their steps times a factor fitted to word 31. The pair term stands for the set switches' load on L. Against the full corner sweep the model is within 0.003 LSB at every corner.
- The corner sweep still reads all 32 words, because trim_step needs them.

The testbench no longer sets its own rshunt. ngspice takes the last `.option` line, so its 100 TOhm had overridden the configuration's 1 TOhm. With 1 TOhm the readings move by under 0.02 mV (0.01 LSB).

## Run

dacstatic through the scratch configuration, nominal, one run per corner:

| Corner | Boundary error, word 16 (LSB) | Trim range (LSB) | Trim step (LSB) | Worst single step (LSB) | Trim word | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| typ | 0.031 | 3.89 | 0.285 | 0.032 | 16 | 75 |
| slow_cold | 0.012 | 3.86 | 0.281 | 0.012 | 16 | 88 |
| fast_hot | 0.005 | 3.88 | 0.291 | 0.220 | 16 | 88 |

Two mismatch draws at slow_cold took 100 and 101 s of CPU time each, so the 30 draws of the boundary rows take about 50 CPU minutes.

Before the fix, typ gave 0.075 LSB of boundary error and a worst single step of 0.385 LSB. The other changes move the figures by under 0.01 LSB, so the short reset had set most of both at typ as well. At fast_hot the worst single step is 0.22 LSB without mismatch. It is probably the leakage of X over the 2 us from the top-plate release to the read, which enters each of the five readings that make up a step. This has not been checked further, and no row judges the figure.
