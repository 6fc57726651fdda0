# Controller power above its budget line

## What failed

The power budget of the architecture gives the controller 2.0 uW at typical. OpenSTA on the routed controller reported 3.27 uW (3.265) at typ_1p20V_25C and 1 MHz. The activity is read from a VCD of the self-checking testbench, run for 200 conversions on the routed netlist, and every pin is annotated.

## Cause

The budget assumed about 30 fJ a cycle for each flip-flop. The kit's Liberty gives sg13g2_dfrbpq_1 about 64 fJ a cycle on its clock pin alone, which is what an idle register (the reset synchroniser) cost in the report. The 32 registers therefore took 2.05 uW before any data moved. The kit has no flip-flop without reset, and the platform lists the clock-gating cells (sg13g2_lgcp_1, sg13g2_slgcp_1) as cells not to use. The fanout limit of 8 set the clock tree at one root buffer and eight leaf buffers.

## Fix

Every register now sits behind one of seven sg13g2_lgcp_1 clock gates, which are instantiated in the RTL and clock a group only on the edges that change it. The enables are decoded from flip-flops alone. The four-bit cycle counter is gone, because the cycle is read from TRK_TOP, TRK, a new IDLE register and the lowest set bit of DP. The ports are unchanged on every cycle, including after RST_N.

| Clock | Registers | Loads per conversion |
|---|---|---|
| control | release synchroniser, IDLE, TRK_TOP, TRK, CMP_EN, MSEL, EOC | 3 |
| result | DOUT, DCH | 1 |
| one for each pair of DP bits | DP[2k+1:2k] | 4 (3 for DP[1:0], 5 for DP[5:4]) |

The flow keeps the gates by setting DONT_USE_CELLS without sg13g2_lgcp_1. The clock tree is built from sg13g2_buf_1 with -no_insertion_delay, and a gate with at most 8 sinks drives its registers directly. The flow script now reports the setup and hold of the gate enables at both corners, and fails on any negative slack.

| Group | Before (uW) | After (uW) |
|---|---|---|
| Flip-flops | 2.11 (32 registers) | 0.54 (29 registers) |
| Clock tree | 0.63 (9 of sg13g2_buf_4) | 0.39 (7 clock gates, 0.23, and 6 of sg13g2_buf_1, 0.16) |
| Combinational logic | 0.53 | 0.39 |
| Total | 3.27 | 1.32 |

With the supply and reference figures of the last whole run (0.27 and 1.08 uW), the macro comes to about 2.7 uW.

## Run

You get the figures above from this command:

```
bash benches/ctrl_power.sh
```

The script routes the controller again in its own folder (build/power/flow, or $SIGNOFF_DIR/flow under signoff), which takes about 80 s on two cores, then simulates the routed netlist and prints `ctrl_power_uw` (1.3198). The flow's own figures in that run were 0 route violations, a worst setup slack of 47.818 ns (slow) and 49.090 ns (fast), and a worst hold slack of 0.292 ns (slow) and 0.118 ns (fast). The gate enables had a hold slack of at least 0.293 ns.
