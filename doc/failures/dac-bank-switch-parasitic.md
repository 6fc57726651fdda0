# Trim bank step too large with wide bank switches

## What failed

The first static DAC run at typ, without mismatch, gave a trim step of 0.36 LSB against the 0.3 LSB limit. The steps between other adjacent words lay between 0.23 and 0.33 LSB, and the largest fell at the carries (word 15 to 16, then 23 to 24 and 7 to 8).

## Cause

Each bank bit connects its capacitor to L when set. The set transmission gate (NMOS 0.3/0.5 um, PMOS 0.3/0.18 um) then puts its channel, overlap and junction capacitance on L as well, about 2.9 fF a bit in a small-signal analysis of the array. That raises C_extra, so every set bit loses about 2.9/31 = 0.09 fF of its 0.75 fF a step. The loss is the same for every bit, so the small bits lose the most in relative terms. The step from 15 to 16 clears four bits and sets one, which adds three losses to one nominal step (0.26 LSB).

## Fix

Every bank switch, set and clear, is a minimum device (0.15/0.13 um). The worst transmission-gate resistance at slow_cold is then about 1.2 MOhm near 0.55 V (ron tables at L = 0.13 um), which settles the 12 fF of bit 4 in 15 ns. The 0.13 um channel also leaks less when off than the 0.5 um one that it replaced.

## Run

dacstatic at typ through the scratch configuration, before and after the change. The figures after the change are in the bench's run log.
