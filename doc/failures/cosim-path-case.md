# Controller not loaded from a folder with capitals

## What failed

In a clean clone under a temporary folder (/tmp/tmp.QgCUvBgLnF), every convert run at every corner ended with no conversion, and the rows dc_typical, dc_corners and model_agreement gave no value. The ngspice logs said "/tmp/tmp.qgcuvbglnf/sacsplittrim/build/sar_ctrl.vvp: Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 4/0", so d_cosim drove nothing.

## Cause

ngspice lowercases the netlist, including the path in the sim_args of the d_cosim model. The working tree had no capitals in its path, so the fault did not show there.

## Fix

The analog top names the compiled controller without a folder (sim_args=["sar_ctrl.vvp"]), and the convert and power testbenches copy build/sar_ctrl.vvp into the folder in which each deck runs. The controller's smoke deck, changed the same way, gives its expected codes (682, 682 and 227) from /tmp/CapTest/Sub.
