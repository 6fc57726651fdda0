# Comparator noise inflated by the source network

## What failed

The first noise bench integrated the input-referred density (inoise) of ngspice and gave 0.45 mV rms for the comparator at typ. The density was flat at about 36 nV/√Hz from 1 to 100 MHz but rose to 180 nV/√Hz at 1 GHz and 650 nV/√Hz at 10 GHz. Under the sinc² weighting of the integration window that rising part still added as much as the white floor.

## Cause

The bench feeds each input through 1 kOhm with 1 pF at the pin, which is a pole at 160 MHz. Above it the gain from the source to the comparator falls, so inoise (output noise divided by that gain) rises even though the comparator makes no more noise. In the converter the inputs are the top plates, with no resistor in front of the gates.

## Fix

Integrate the output density with the window and divide by the gain at 1 MHz, where the source network passes the signal unchanged. The comparator figure at typ fell to 0.29 mV, close to the white floor times the equivalent noise bandwidth (36 nV/√Hz over 63 MHz gives 0.28 mV). The source resistors are also marked noiseless, because their sampled noise is already the kT/C term.

## Run

```
signoff sim signoff/wip_comp.toml noise --corner typ
```
