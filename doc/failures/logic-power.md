# Controller power above its budget line

## What failed

The power budget of the architecture gives the controller 2.0 uW at typical. OpenSTA on the routed controller reports 3.27 uW at typ_1p20V_25C and 1 MHz, with activity read from a VCD of the self-checking testbench run on the routed netlist (`bash benches/ctrl_power.sh`).

| Group | Power (uW) |
|---|---|
| Flip-flops (32 of sg13g2_dfrbpq_1) | 2.11 |
| Clock tree (9 buffers) | 0.63 |
| Combinational logic | 0.53 |
| Total | 3.27 |

## Cause

The budget assumed about 30 fJ a cycle for each flip-flop. The kit's Liberty gives sg13g2_dfrbpq_1 about 64 fJ a cycle on its clock pin alone, which is what an idle register (the reset synchroniser) costs in the report. The 32 registers therefore take 2.05 uW before any data moves. The kit has no flip-flop without reset, and the platform lists the clock-gating cells (sg13g2_lgcp_1, sg13g2_slgcp_1) as cells not to use.

## Fix

None yet. The power row (6 uW for the whole macro) still has room, because the other lines of the budget add up to 1.4 uW, so the total estimate becomes 4.7 uW. If the transistor figures come out higher, gate the clock of the result register (DOUT and DCH, 11 registers that load once a conversion), which saves about 0.6 uW, and rerun the flow and its hold check after the change.
