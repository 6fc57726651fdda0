# Offset ramp stopped at the operating point

## What failed

The offset testbench ramps the comparator's input across 30 mV in 60 clock cycles and reads the offset at the first decision that sets OUT. To save the rest of the ramp, the deck was given `stop when v(out) > 0.9`. In the clean-clone CI run of commit ba039ec, 8 of the 30 mismatch draws gave no figure ("indexing a scalar (vdd)"), so the comparator_offset row was not measured. The row is a reported one and gates nothing, so the run still passed.

## Cause

In some draws OUT starts high at the operating point, before the first clock edge clears it. The stop condition held at the first time point, so the transient ended there with one point, and the measures after it had no waveform to read. The measure of the first decision already skips the first 1.5 us for the same reason.

## Fix

The deck stops only when both hold, `stop when time > 1.5u when v(out) > 0.9`. All 30 draws then stop at their first decision after 1.5 us, and the sigma of the offset is 2.517 mV, the 2.52 mV of the full ramp in earlier runs (`signoff sim signoff/sar10.toml offset --corner typ`). Two draws gave -2.251 and 1.749 mV with the full ramp and with the stop alike. The 30 draws took 5.7 CPU-minutes in the next clean-clone CI run, with the other testbenches beside them.
