# Array bench fell back to a transient operating point

## What failed

The first array bench altered the DC values of the trim sources between words in one ngspice run. Every AC point of words 16 and 31 logged "Dynamic gmin stepping failed", "True gmin stepping failed" and "source stepping failed", and took the operating point from ngspice's transient op. The figures looked sane, but the bank switches were biased from a pseudo-transient state that nothing checked.

## Cause

After the altered sources ngspice started each operating point from the previous solution, which was far off for the nodes that the switches had just moved (the bank nodes and the n-well). The top nodes and the middle nodes of the series strings have only capacitors and the 1 TOhm shunt to ground, which leaves Newton little to go on.

## Fix

Each word is now set by alterparam and reset, which keeps the sample's mismatch (the bit 9 response of word 0 was unchanged to the last printed digit) and gives every word a fresh operating point. No gmin or source stepping failed in the ten draws at typ afterwards. The bias of the top nodes was also lowered from 10 GOhm to 1 GOhm, because the internal nodes of the kit's cap_cmim each add a 1 TOhm shunt, and with more than 40 of them on X its operating point had sat at 0.32 V instead of near VCM (0.43 V with 1 GOhm).

## Run

`signoff sim signoff/cdac.toml array --corner typ -j 2 --out build/signoff/array_typ`, log array.log of each sample.
