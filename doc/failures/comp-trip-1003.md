# Code 1003 at fast_hot and the comparator's threshold

## What failed

At fast_hot the input at code 1003 came out 1003 in the convert testbench and 1002 as the first conversion after power-up, on the schematic comparator with the extracted capacitor core (design review, R30). Its last decision, bit 0, lies 0.34 mV from zero at X. Three causes were open: the time step of the testbenches, the comparator's memory of its last decision, and the common mode after a wait.

## The trip testbench

The trip testbench (benches/trip.py) places the comparator behind the capacitor core, its wires and the top-plate switches, with the convert testbench's clock, control timing, time step, guard and options. The bottom plates are driven from ideal sources. Each threshold is bisected on the bottom plates to a bracket of 0.02 mV at X, and X is read 1 ns before CLK falls. OUT is read 10 ns before the next rising edge, where the controller takes it. The decision before the tested one sets the condition:

| Threshold | Before the tested decision |
|---|---|
| first_vcm | the operating point with CMP_EN low, as after a long wait, then one open cycle, with X at VCM |
| first_conversion | the same with X 13 mV below VCM, as during the trials of code 1003 |
| first_power_up | the same with the comparator's tail node at 0 V, as after a power-up |
| after_low | a decision of -20 mV at the conversion's common mode |
| after_high | a decision of +20 mV |
| reference | as after_low, with a guard of 20 ps from CLK falling until 2 ns after the latch nodes are VDD / 2 apart |

The figures of the extracted comparator and capacitor core, in mV at X:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| threshold first_vcm | -0.154 | -0.093 | -0.195 |
| threshold first_conversion | -0.154 | -0.114 | -0.195 |
| threshold first_power_up | -0.175 | -0.114 | -0.236 |
| threshold after_low | -0.114 | -0.074 | -0.173 |
| threshold after_high | +0.091 | +0.029 | +0.110 |
| threshold reference | -0.114 | -0.074 | -0.173 |
| resolution_mv, smallest input decided right | 0.010 | 0.010 | 0.010 |
| hysteresis_mv, after_high against after_low | **0.205** | **0.103** | **0.282** |
| cm_shift_mv, first_vcm against first_conversion | 0.0002 | 0.021 | 0.0002 |
| first_shift_mv, first decisions against after_low | 0.061 | 0.040 | 0.063 |
| step_shift_mv, reference against after_low | 0.000002 | 0.0000002 | 0.000002 |
| latch nodes VDD / 2 apart, latest | 25.0 ns | 46.8 ns | 16.7 ns |
| CPU time of the testbench | 96 s | 110 s | 88 s |

Every difference is known to the bracket of 0.02 mV. Two thresholds that end on the same bracket differ only by the reading of X, as cm_shift_mv does at typ and fast_hot, and at slow_cold the two ended on neighbouring brackets. Only the hysteresis misses the 0.1 mV aimed for, at every corner. With all cells from their schematics the comparator gave -0.091 mV after a low decision, +0.091 mV after a high one and a hysteresis of 0.183 mV at fast_hot.

## Cause

The time step is not the cause. A guard ten times finer moves the threshold by under 0.00001 mV, also at slow_cold, where the latch nodes near the threshold take up to 47 ns to come VDD / 2 apart and so outlast the 35 ns window of the guard. The common mode of the comparator is not the cause either, since 13 mV of it moves the threshold by no more than the bracket. The first decision after a wait sits within 0.07 mV of the threshold after a low decision. It depends on the tail node, which floats while CMP_EN is low and settles towards 0.28 V with a time constant of about 100 us at fast_hot. At the first trial it sat at 0.03 V in the power-up testbench and at 0.05 V in the convert testbench, which is why first_power_up starts it at 0 V. Both testbenches convert code 1003 as the first conversion after a wait, and bit 0 is its tenth decision, so this does not tell them apart either.

The comparator does remember its last decision. Its threshold moves by 0.10 to 0.28 mV towards the side of the previous decision, so that a decision opposite to the previous one comes easier. Bit 1 of code 1003 is kept, so OUT is low before bit 0, and bit 0 is decided at the threshold after a low decision, -0.091 mV on the schematic comparator at fast_hot.

That threshold alone places -0.34 mV clearly low, so the two testbenches were compared at bit 0 on the schematic comparator, with XP - XN and the latch nodes written out:

| Bit 0 of code 1003, fast_hot | convert | power-up, 30 us wait |
|---|---|---|
| code | 1003 | 1002 |
| common mode of X | 0.4375 V | 0.4165 V |
| XP - XN 1 ns before the falling clock edge | -0.339 mV | -0.184 mV |
| XP - XN 5 ns after the edge starts | -0.018 mV | +0.139 mV |
| XP - XN 8 ns after the edge starts | -0.174 mV | -0.017 mV |
| LN - LP 10 ns after the edge starts | +0.4 mV | +29 mV |
| OUT | low | high |

In both testbenches XP - XN steps up by about 0.3 mV as the comparator starts and stays 0.15 to 0.18 mV above its value before the edge while the input pair integrates. In the trip testbench, with ideal sources on the bottom plates, it moves by under 0.002 mV, and a -0.34 mV input after a low decision leaves LN - LP at -34 mV after 10 ns. In the converter bit 0 of code 1003 therefore lies on the comparator's threshold (the latch nodes were 0.4 mV apart 10 ns after the edge), not 0.34 mV away from it. In the power-up testbench VCM had not settled after the 30 us wait, so X sat 21 mV lower and every decision of the conversion saw XP - XN 0.09 to 0.16 mV higher, enough to turn bit 0. With a wait of 60 us, X agreed with the convert deck of that time within 0.025 mV at every decision (see the note on the first code after power-up), and a decision that close to the threshold can turn with any small difference between two decks. On the drawn comparator, whose threshold after a low decision lies at -0.173 mV, both testbenches give 1002.

## Fix

The testbenches need no finer guard and no longer window. Code 1003 at fast_hot cannot show a difference between two testbenches, so you should compare them at X and not by that code.

The hysteresis lies in the comparator. The set-reset latch takes LP and LN directly on the gates of its input transistors, whose gate and Miller capacitance depend on the state it holds, and in the drawn cell OUT, OUTB, SET1 and RESET1 couple onto the latch and integration nodes. Two minimum inverters on each side between LP and LN and the set-reset latch (NMOS 0.3 um, PMOS 0.6 um, both 0.13 um long) load LP and LN alike whatever the stored decision. Trip testbench runs at fast_hot on copies of the netlist, with cells/comp.spice unchanged:

| Comparator netlist, fast_hot, in mV at X | after_low | after_high | hysteresis |
|---|---|---|---|
| schematic | -0.102 | +0.088 | 0.190 |
| schematic with the inverters | -0.005 | -0.001 | 0.005 |
| drawn | -0.173 | +0.110 | 0.282 |
| drawn with the inverters | -0.167 | -0.038 | 0.128 |
| drawn with the inverters, without the couplings of OUT, OUTB, SET1 and RESET1 onto LP, LN, DP, DN, INP, INN and TAIL | -0.199 | -0.193 | 0.005 |

The inverters and a layout that keeps the set-reset latch's nets away from the analog nodes together bring the hysteresis under 0.01 mV. They change the comparator's topology and its drawing, so they need their own review and a new extraction. The step of XP - XN in the converter while the comparator integrates was not traced. It is absent with ideal sources on the bottom plates, so it comes from the converter's drive of the array.

## Runs

```
signoff sim signoff/comp.toml trip --corner typ
```

and the same with `--corner slow_cold` and `--corner fast_hot`, each about 1.5 to 2 CPU-minutes on an idle machine. The schematic figures came from the same command with `--schematic`. The codes of the drawn comparator came from `signoff sim signoff/sar10.toml convert --corner fast_hot` and `signoff sim doc/searches/powerup.toml powerup_search --corner fast_hot --at code=1003`. The converter comparison came from copies of the convert deck (code 1003 alone) and of the power-up deck (code 1003, 30 us wait) at fast_hot with XP, XN, OUT and the comparator's inner nodes written out, on the schematic comparator and the extracted core. The netlist variants came from copies of the fast_hot netlist of the trip testbench (comparator extracted or from its schematic, capacitor core extracted), run through an earlier revision of benches/trip.py with the same conditions, and the tail node's settling from a copy of the trip deck with CMP_EN held low for 1 ms.
