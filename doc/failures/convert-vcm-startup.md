# L range shifted at fast_hot by VCM's start-up in the convert testbench

## What failed

In the convert runs at fast_hot, L spanned 0.18 to 1.07 V, about 0.2 V above its range at typ (-0.02 to 0.82 V) and slow_cold (0.03 to 0.85 V). The codes were exact and the model agreed, so only the range of L was wrong.

## Cause

The testbench, not the converter. The operating point is solved before the controller has set its outputs, because the d_cosim controller gives no value until its first event, so every DP and DN is low and the top-plate switches are open. The first rising clock edge at 0.5 us puts the controller into its reset state, and the bottom plates of both sides then move to the input at once. That common-mode step pushes charge onto VCM through the arrays. The vcmgen divider (1.17 MOhm seen from VCM) then takes it back with a time constant of about 30 us at typ and 19 us at fast_hot, because the four top nodes add to its 9.6 pF in track. The whole run of 28 us lay inside that recovery.

A copy of the fast_hot deck with VCM saved showed it at 0.450 V at the operating point, 0.691 V after the first clock pulse and still 0.645 V at the first track cycle (3.5 us). At typ the operating point left VCM at 0.279 V, and it stood at 0.389 V at the first track cycle, so L ran low there. The conversions were therefore made with VCM 0.06 V low at typ and 0.2 V high at fast_hot.

## Fix

The testbench gives the clock one pulse to set the controller's reset state, then holds it for 150 us before the running clock starts, so the first track cycle is at 153.5 us. The array sits in track meanwhile, and VCM settles. The deck measures VCM at the first track cycle and the testbench prints it. The power testbench shares the deck, so its VREF current no longer carries VCM's recovery.

| Corner | VCM at the first track cycle | L range, inputs 1003 and 20 | CPU of the run |
|---|---|---|---|
| typ | 0.4493 V | 0.044 to 0.866 V | 264 s |
| slow_cold | 0.4491 V | 0.043 to 0.861 V | 214 s |
| fast_hot | 0.4501 V | 0.045 to 0.874 V | 273 s |

The range of L at fast_hot now matches typ and the 0.05 to 0.85 V that the plan expects. In the product, the same settling applies after power-up, when VCM starts from ground. Six time constants bring VCM within 1 mV of its final value from there, which is about 200 us at typ. That figure is estimated from the time constant and was not simulated from a power-up. The powerup testbench has since simulated one, and the first code of a full-scale input was right from a 30 us wait on (see the note on the first code after power-up).

## Run

```
CONVERT_GROUPS=0 CONVERT_PARALLEL_RUNS=1 signoff sim signoff/sar10.toml convert --corner fast_hot --out build/signoff/settle_fh
```

The same command at typ and slow_cold gave the other rows. Runs of only the first group end with an error, because they do not cover all eight inputs, but they print the codes, VCM and the L range of their own run. The figures before the fix come from copies of the convert deck with VCM saved, run alone in ngspice.
