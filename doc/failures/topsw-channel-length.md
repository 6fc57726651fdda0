# Top-plate switch leaks more with long channels

## What failed

The top-plate switches were first drawn with 0.5 um channels, as the architecture's block table asks, to keep their off-current low. A DC sweep of the kit's lv NMOS at ff, 85 C and Vds = 0.42 V (the hold case of X 0.42 V below VCM) gave 3.1 nA per um of width at L = 0.5 um against 0.40 nA per um at L = 0.13 um. For the same on-resistance the long device is also about four times wider, so it leaks about 30 times more.

## Cause

The kit's lv NMOS has a strong reverse short-channel effect: its threshold rises as the channel gets shorter, down to the minimum length. The rule of thumb that a longer channel leaks less does not hold here.

## Fix

topsw uses minimum-length devices (NMOS 0.7 um, PMOS 1.4 um, L = 0.13 um), which give about 29 kOhm at 0.45 V at slow_cold, inside the 30 kOhm line of the track-loop budget. The hold deck (`make hold`, schematic, fast_hot) gives 0.29 nA of leakage from X, which is 0.22 LSB over 3 us, under the 0.5 nA and 0.25 LSB budget lines.
