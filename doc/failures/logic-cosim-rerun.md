# d_cosim gives zeros on a second run

## What failed

The smoke deck tests/logic/cosim_smoke.sp first had both a `.tran` line and a `run` command in its `.control` block. In batch mode ngspice ran the transient twice. The first run gave the expected codes (682, 682 and 227), and the second printed "mismatched XSPICE/co-simulator input counts: 4/0" and "output counts: 36/0" for the d_cosim instance, left every output at 0, and overwrote the measurements with zeros (code_first = 0, complement_error = 2.4).

## Cause

The Icarus simulation behind d_cosim is loaded once for each ngspice process. A second transient in the same process, with or without `reset` between them, found no ports on the Verilog side (the warnings above) and drove nothing. The same was seen with two `tran` commands in `.control`.

## Fix

The deck keeps `.tran` and has no `run` in `.control`. A deck that holds the controller must run exactly one transient analysis per ngspice process, so a sweep over inputs needs one process for each point, or one long transient with the inputs stepped in it.
