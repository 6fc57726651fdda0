# Operating point fails on the series bank capacitors

## What failed

The first run of the track testbench at slow_cold reported X at 0.28 V instead of VCM (0.45 V) during track. The log showed "singular matrix: check node xb.xdac.tn0_2", then failed gmin and source stepping, so ngspice silently started the transient from a transient operating point with the VCM decoupling capacitors still charging through the 4.7 MOhm divider.

## Cause

The smallest trim-bank weights are strings of minimum MIM capacitors in series. The nodes between them connect only to capacitors, so they have no DC path and the operating-point matrix is singular. In silicon those nodes are set by junction and dielectric leakage.

## Fix

Every configuration sets `rshunt=1e12` in its ngspice options, a 1 TOhm shunt from each node to ground that stands in for that leakage. It draws 0.45 pA from X, which moves the held charge by under 2 uV (0.001 LSB) over a 10 us conversion. With it the operating point converges by gmin stepping, X starts at 0.4499 V, and the track error at slow_cold is 0.011 LSB.
