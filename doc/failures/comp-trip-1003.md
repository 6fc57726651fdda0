# Code 1003 at fast_hot and the comparator's threshold

## What failed

On the schematic comparator, the input at code 1003 at fast_hot came out 1003 in the convert testbench and 1002 as the first conversion after power-up, or after a long wait with CMP_EN low, whatever the wait. Its last decision (bit 0) lies 0.34 mV from zero at X, so anything that moves the comparator's threshold by that much moves the code. Three causes were open: the time step of the testbenches, the comparator's memory of its last decision, and the common mode of X after a wait.

## What the trip testbench shows

The trip testbench (benches/trip.py) drives the extracted comparator through the array, its wires and the top-plate switches, with the convert testbench's clock, control timing, time step, guard and options. It bisects the threshold at X for the first decision after a wait with X at VCM, the same with X 13 mV below VCM as during the trials of code 1003, a decision after a strong high and after a strong low decision, and the last of these again with a guard ten times finer. OUT is read 10 ns before the next rising edge, where the controller takes it.

| Figure, extracted comparator | typ | slow_cold | fast_hot |
|---|---|---|---|
| threshold, first decision after a wait | -0.151 | -0.111 | -0.191 |
| threshold after a low decision | -0.111 | -0.072 | -0.189 |
| threshold after a high decision | +0.089 | +0.028 | +0.107 |
| resolution, smallest input decided right | 0.010 | 0.010 | 0.010 |
| hysteresis | 0.200 | 0.100 | 0.296 |
| common-mode shift, VCM against VCM - 13 mV | 0.0002 | 0.0002 | 0.0002 |
| threshold shift with a guard of 20 ps | under 0.00001 | under 0.00001 | under 0.00001 |

All figures are in mV at X. They come from `signoff run signoff/comp.toml` (trip testbench, extracted comparator and capacitor core). The bisection stops at a bracket of 0.02 mV, which sets the floor of the resolution.

The time step is not the cause: the finer guard moves the threshold by less than 0.00001 mV. The common mode is not the cause either: 13 mV of common mode moves the threshold by 0.0002 mV. The first decision after a wait sits within 0.04 mV of the threshold after a low decision, because CMP_EN low clears OUT, as a low decision leaves it. What remains is the memory of the last decision, a hysteresis of 0.10 to 0.30 mV, largest at fast_hot, and the drawn comparator's own offset (-0.10 to -0.21 mV without mismatch, from the offset testbench). On the drawn comparator the threshold after a high decision, the case of bit 0 of code 1003 (bit 1 is high), lies 0.107 mV above zero at fast_hot, so a 0.34 mV margin leaves about 0.23 mV for the rest, which the trip testbench does not cover (kickback of the earlier decisions onto the array and the DAC's settling at the decision).

## The drawn comparator in the converter

On the drawn comparator, code 1003 at fast_hot comes out 1002 in the convert testbench as well as after power-up (`signoff sim signoff/sar10.toml convert --corner fast_hot`, and `signoff sim doc/searches/powerup.toml powerup_search --corner fast_hot --at code=1003` with the 30 us wait), so the two testbenches now agree. Every other input converts exactly at every corner, and the rows dc_corners and model_agreement hold with 1 LSB at fast_hot.

On the schematic comparator, a run of the trip testbench at fast_hot (with OUT read 45 ns after the edge) gave thresholds of -0.089 mV after a low decision, +0.089 mV after a high one and -0.092 mV for the first decision after a wait. Those place a 0.34 mV input on the same side in either testbench, so the schematic difference between convert and power-up is not explained by the comparator's threshold. It lies in the input at the decision itself, which the power-up note compared only 3 ns before the clock edge, and was not traced further.

## Open

The hysteresis misses the 0.1 mV aimed for at every corner, narrowly at slow_cold (0.1001 mV). Its source in the circuit was not isolated. The set-reset latch loads LP and LN with gate and Miller capacitance that depends on its state, and OUT and its complement are not routed alike, so both are candidates. The fix would be a buffer between the latch nodes and the set-reset latch, a change of the comparator's topology that needs its own review. The figures stand as stretch rows of signoff/comp.toml.
