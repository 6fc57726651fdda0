# Controller power above its budget line

## What failed

The power budget of the architecture gives the controller 2.0 uW at typical. OpenSTA on the routed controller reports 3.27 uW (3.265) at typ_1p20V_25C and 1 MHz. The activity is read from a VCD of the self-checking testbench, run for 200 conversions on the routed netlist, and all 697 pins are annotated.

| Group | Power (uW) |
|---|---|
| Flip-flops (32 of sg13g2_dfrbpq_1) | 2.11 |
| Clock tree (9 of sg13g2_buf_4) | 0.63 |
| Combinational logic | 0.53 |
| Total | 3.27 |

## Cause

The budget assumed about 30 fJ a cycle for each flip-flop. The kit's Liberty gives sg13g2_dfrbpq_1 about 64 fJ a cycle on its clock pin alone, which is what an idle register (the reset synchroniser) costs in the report. The 32 registers therefore take 2.05 uW before any data moves. The kit has no flip-flop without reset, and the platform lists the clock-gating cells (sg13g2_lgcp_1, sg13g2_slgcp_1) as cells not to use. The fanout limit of 8 sets the clock tree at one root buffer and eight leaf buffers.

## Fix

None yet. The power row (6 uW for the whole macro) still has room, because the other lines of the budget add up to 1.4 uW, so the total estimate becomes 4.7 uW. If the transistor figures come out higher, gate the clock of the result register (DOUT and DCH, 11 registers that load once a conversion), which saves about 0.6 uW, and rerun the flow and its hold check after the change.

## Run

```
bash benches/ctrl_power.sh
```

The script routes the controller again in its own folder (build/power/flow, or $SIGNOFF_DIR/flow under signoff), which takes about 130 s on two cores, then simulates the routed netlist and prints `ctrl_power_uw`. The flow's own figures in that run were 0 route violations and a worst slack of 0.272 ns (slow) and 0.115 ns (fast).
