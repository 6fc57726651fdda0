# Controller stepping twice a clock in the whole converter

## What failed

The first run of the convert testbench at typ never saw EOC rise, and DOUT changed at 9.5 us and 15.5 us instead of at the end of a 12-cycle conversion. A probe run over the first 17 us showed TRK and TRK_TOP falling at 0.5 us, while RST_N was still low, and CMP_EN and DP9 toggling on a pattern that did not follow the schedule. The controller's own smoke deck under d_cosim gave the right codes.

## Cause

The input bridge of the analog top had two thresholds (0.4 and 0.6 of VDD). An adc_bridge reports an unknown level while its input lies between them, so every edge of the buffered clock reached Icarus as 0 to x and then x to 1. Verilog counts both as rising edges, and the controller stepped twice for each clock. The smoke deck used one threshold for both levels, so it never showed this. The same smoke deck with the two thresholds of the top gave a wrong third code (512 instead of 227).

## Fix

The input bridge of cells/sar10.spice uses one threshold, half of VDD, for both levels. The smoke deck with that change gives 682, 682 and 227 again.

## Run

`ngspice -b tests/logic/cosim_smoke.sp` from the project root, with the model lines of the analog top pasted in, and the convert testbench at typ through a scratch configuration.
