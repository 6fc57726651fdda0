# sar10

sar10 is a 10-bit, 83.3 kS/s, fully differential charge-redistribution SAR ADC hard macro in IHP SG13G2, made for the readout chip of a MEMS accelerometer. One converter serves the differential sense channel (INP, INN) and a temperature input (TP, TN), chosen by SEL. The input is sampled on the bottom plates of the MSB sub-arrays of two split cap_cmim arrays, one for each side. A PMOS-input StrongARM comparator resolves one bit per cycle of the 1 MHz clock under a synchronous SystemVerilog controller, so a conversion takes 12 cycles.

What sets the design apart is the trimmed bridge. Each side joins its two 5-bit sub-arrays by one unit capacitor in parallel with a 5-bit bank of fractional capacitors, switched by CMOS transmission gates from the static TRIM pins. The bank's mid-code (16) cancels the parasitic capacitance on the bridge node, and its range of about ±3.9 LSB in steps under 0.3 LSB takes out the boundary error left by processing, so that DNL stays under 0.75 LSB after a production trim.

```
 INP,INN ─┐                          VBP,VBN          BP[11:0], BN[11:0]
 TP,TN ───┴── inmux ─────────────── drvs x12 ─┐
              (on in track)         drv  x12 ─┴── cdac: MSB array ─ bridge + bank ─ LSB array
                                                      │ XP,XN            │ LP,LN
 TRIM[4:0] ── trimbuf ── bank gates                   ├── topsw ── VCM ── vcmgen ── VREF
                                                      └── comp ── CMP ──┐
 CLK, RST_N, SEL ── sar_ctrl (d_cosim in ngspice) ◄──────────────────────┘
                    ├─ TRK, TRK_TOP, CMP_EN, MSEL, DP[9:0], DN[9:0] ── kit buffers ── drivers, mux, switches
                    └─ DOUT[9:0], DCH, EOC
```

## Results

The figures in this section come from the whole sign-off run inside a clean-clone CI run (`bash .ci/run`, which runs `signoff run` on every configuration in signoff/ with fixed seeds) of commit 30109c6, whose later commits change only documents, plots and the script that lists the CPU time of each testbench, unless the text names another run. In the Source column, "extracted" means ngspice on the transistor schematics of the blocks with the capacitor core extracted from its layout by Magic and estimated wire loads outside it, "model" means the Python charge model with parameters taken from AC and DC runs of the extracted array and from the noise testbench at the same corner, and "RTL" or "routed" means the controller alone. The comparator, switches, drivers and controller buffers are not drawn, so they are schematics in every row. The datasheet (doc/datasheet.md) gives the same figures for an integrator, with the reported figures, the timing, the production trim and the plots.

| Row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| 8 DC inputs, worst code error (dc_typical) | at most 1 LSB | 0 | | | extracted |
| the same at every corner (dc_corners) | at most 2 LSB | 0 | 0 | 0 | extracted |
| track settling, worst of three steps | at most 0.5 LSB | | 0.014 | | extracted |
| boundary error after trim, worst of 10 draws | at most 0.25 LSB | 0.064 | 0.063 | 0.140 | extracted |
| boundary error at mid-code, worst of 10 draws | at most 3 LSB | 0.064 | 0.098 | 0.140 | extracted |
| trim range | at least 3 LSB | 3.69 | 3.71 | 3.62 | extracted |
| trim step | at most 0.3 LSB | 0.260 | 0.262 | 0.264 | extracted |
| DNL, worst of 200 trimmed draws | below 0.75 LSB | 0.514 | 0.545 | 0.490 | model |
| INL, worst of 200 trimmed draws | below 1.5 LSB | 0.284 | 0.304 | 0.302 | model |
| input-referred noise (kT/C and comparator .noise) | at most 0.70 mV rms | 0.314 | 0.218 | 0.410 | extracted, estimate from .noise |
| power at 1.2 V, 27 C | at most 6 uW | 2.67 | | | extracted and routed controller |
| model codes against transistor codes | within 1 LSB | 0 | 0 | 0 | model and extracted |
| leakage of X over 3 us, referred to the input (project row) | at most 0.25 LSB | 0.002 | 0.0004 | 0.204 | extracted |
| first code after power-up, RST_N released 30 us after a 10 us ramp, input at code 20 (project row) | 0 LSB from the code of convert | 0 | 0 | 0 | extracted |
| SNDR, worst draw (stretch) | at least 56 dB | 59.60 | 60.21 | 58.85 | model |
| comparator offset, sigma of 30 draws (reported) | none | 2.52 mV | | | schematic |
| controller testbench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL |
| upsets of the controller's state left without an EOC (project row) | 0 | 0 of 192 | | | RTL |
| controller route violations, slack slow and fast | 0, at least 0 ns | 0, 0.286 ns, 0.118 ns | | | routed |

The boundary rows draw 10 mismatch samples at each corner. Every draw held the mid-code word 16 except one at slow_cold, which held 15. The worst single boundary step, which no trim reaches, is 0.084, 0.119 and 0.205 LSB in the nominal runs at typ, slow_cold and fast_hot, and at most 0.347 LSB in the 30 draws (printed by dacstatic, not a row). The model's DNL is higher than in earlier runs because the model now reads the bank bits and their load on L from the array and chooses each draw's word at 1.2 V and 27 C (design review, R23 and R24). Its worst draws now hold word 16, the word of the static search on transistors, where they held 15 before, and at code 511 the MSB mismatch adds to the boundary error that this word leaves. The model's production trim picks word 16 at every corner, the same word as the static search (convert prints both). Power splits into 0.26 uW from VDD, 1.07 uW from VREF and 1.33 uW for the clock-gated controller (see the note on controller power). The hold row at fast_hot is 0.43 nA of leakage from X held 0.42 V below VCM, on the capacitance and gain of X read from the array in the same testbench. After a power-up, the first code was exact at every corner with RST_N released 30 us after VDD and VREF reached their values, while VCM was still 22 to 80 mV low (0.398, 0.369 and 0.428 V at the first track cycle). With 20 us it was one LSB high at fast_hot (see the note on the first code after power-up). In the convert runs, VCM stood at 0.449 to 0.450 V at the first track cycle, and LP and LN stayed between 0.043 and 0.874 V at every corner, as the plan expects (see the note on VCM's start-up in the convert testbench).

The datasheet's plots are drawn by `make datasheet` from the last sign-off run (RUN=build/signoff/sar10 by default).

The sign-off command `signoff` judges these rows against the specification's limits at the three corners (typ: tt, 1.2 V, 27 C; slow_cold: ss, 1.08 V, -40 C; fast_hot: ff, 1.32 V, 85 C). Only a last line of `SIGNOFF PASS` counts as signed off. In that run cdac and sar10 end with `SIGNOFF PASS` and every planted fault is caught. The comparator (signoff/comp.toml) and the input multiplexer with the top-plate switches (signoff/frontend.toml) have configurations of their own for the rows that hold once they are drawn. Their testbenches run on the schematics and meet the rows there (comp_noise 0.403 mV rms at fast_hot with the array probe on its schematic, frontend_track_settling 0.014 LSB), but both end with `SIGNOFF OPEN`, because the blocks are not drawn and their rows stand in signoff/pending.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the OSDI models of the PDK and d_cosim, Icarus Verilog 13, Yosys with read_slang, OpenROAD and OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11, and the sign-off command `signoff`, which the project needs and does not contain.

Set up the Python packages, then build the controller and run the conversion testbench at typ (eight DC inputs on the whole converter, about 5 minutes on four cores). `make convert` builds the Python packages, the controller and the capacitor core itself when they are missing, so the `make setup` line is optional:

```
make setup
make convert
```

The convert testbench starts its four ngspice runs at once. Set `CONVERT_PARALLEL_RUNS=2` to run at most two at a time. `CONVERT_GROUPS=0` runs only the first pair of inputs (1003 and 20), prints its codes and then fails, because a partial run gives no figure.

Run the tests and the whole sign-off, as CI does:

```
make test
```

`make test` runs pytest and then `signoff run` on every configuration in `signoff/`. `bash .ci/run` does the same on a fresh machine, after it installs what it needs.

Other targets: `make tables` regenerates the sizing tables from ngspice, `make synth` synthesises the controller, `make flow` takes it through the stock OpenROAD flow, `make hold` runs the top-plate leakage testbench at fast_hot, `make layout` draws the capacitor core and `make layout-png` draws its picture.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| VREF | reference | 0.9 V, the only source of the drivers and of VCM |
| INP, INN | analog in | sense channel, 0 to 0.9 V each |
| TP, TN | analog in | temperature channel, 0 to 0.9 V each |
| CLK | in | 1 MHz clock |
| RST_N | in | asynchronous active-low reset, returns the converter to track |
| SEL | in | 0 for the sense channel, 1 for temperature, taken at the next track cycle |
| TRIM[4:0] | in | static trim word, 16 is mid-code |
| DOUT[9:0] | out | offset binary result, code = floor(Vd / LSB) + 512, clamped to 0 and 1023 |
| DCH | out | channel of DOUT |
| EOC | out | one-cycle strobe when DOUT and DCH change |

One LSB is 2 VREF / 1024 = 1.758 mV.

## Trim

The trim word is found once for each part at 1.2 V and 27 C, and held over supply and temperature. The production procedure reads only output codes. It measures the widths of the codes around all 31 sub-array boundaries, takes the mean over the boundaries of width(32k - 1) divided by the mean width of codes 32k - 2, 32k and 32k + 1, less one, and searches the word by secant steps from 16 in at most eight such reads. Averaging over 31 boundaries keeps a single wide MSB step (such as 511 to 512) from pulling the word away from the best mean boundary error. The model trims each of its mismatch draws this way, on its array read at the corner's process with 1.2 V and 27 C, and then judges DNL, INL and SNDR on the same draw with the array read at the corner. The transistor benches use the static search on V(0), V(31) and V(992) of the DAC, and convert prints both words.

## Capacitor core

The capacitor core is drawn by `layout/cdac.py`, a gdstk script of plain rectangles, and `make layout` writes it to build/layout/cdac.gds (run `make setup` first for gdstk). The two sides are mirror images about a vertical centre line. Between them sit the two trim banks and a spine of shared Metal3 lines for TRIM, TRIMB, VCM, the bank n-well and VSS.

![Capacitor core, extracted and signed off in signoff/cdac.toml](doc/plots/cdac_layout.png)

Each side is a grid of 10 by 12 slots at a 13 um pitch, each holding one 9 x 9 um cap_cmim:

| Rows | Contents | Top plates |
|---|---|---|
| first and last row, outer and inner column | dummy ring | VSS |
| 2 to 5 | MSB sub-array (bits 5 to 9) and the sampling unit, in common centroid | X |
| 6 | bridge at the bank end, dummies | X (bridge), VSS |
| 7 to 10 | LSB sub-array (bits 0 to 4) and the termination, same pattern | L |
| 11 | range shunts in the middle, dummies | L (shunts), VSS |

Units are drawn as the kit's cmim PCell draws them. At 9 um the MIM, Metal5, Vmim and TopMetal1 shapes of one unit equal the PCell's exactly (XOR in KLayout). Top plates are joined on TopMetal1 by jumpers between neighbours of the same net, and every unit carries the same TopMetal1 stubs reaching 0.5 um past the edge of its own Metal5 on all four sides, so a unit with a jumper sees the same edge as one without. X and L leave each array on TopMetal2 over the inner ring column. Each bottom plate drops through a Metal4 island to a Metal3 bit line, and the bit lines run under a Metal4 shield on VSS to Metal2 buses under the top ring row (bits 5 to 10) and the bottom ring row (bits 0 to 4 and 11). The bridge's bottom plate runs on Metal3 to the L line of the bank.

The bank capacitors are 1.67 um MIMs as the PCell draws them, except that the top plate is widened from 1.26 to 1.64 um, because the PCell's plate breaks TM1.a at this size. Bit 0 is three 1.57 um MIMs in series and bit 1 two 1.7 um MIMs in series. The inner nodes of a drawn series string carry about a tenth of a capacitor to ground, so four 1.67 um MIMs in series gave bit 0 only 0.18 LSB and a trim step of 0.326 LSB, and two 1.67 um MIMs gave bit 1 only 0.486 of bit 2. Each TopMetal1 strap of a string stops 1.645 um from the top plate beside its via, which keeps TM1.b for either size. The bank switches and the well ties are drawn like the kit's PCells at 0.15 and 0.3 um width, with a gate contact added above each gate. One well tie sits in each bank, with its gate and source swapped between the sides.

The script takes the unit side (`--unit`, 9 by default) and the lengths of the range shunts (`--shunts 9,9,6.7` by default; each shunt is as wide as the unit) as options. The schematic cells/cdac.spice must be changed to match. The third shunt is cut to 6.7 um so that word 16 sits at the centre of the bank in the whole converter, where L also carries the top-plate switch and the wire to it.

`signoff run signoff/cdac.toml` checks the core with the kit's KLayout decks, Magic and netgen, extracts its capacitance and runs the array testbench on the extracted netlist. The testbench drives each plate through 7.7 kOhm, the on-resistance of a driver's PMOS at slow_cold, and finds the boundary error of trim words 0, 16 and 31 by superposition of AC responses at 100 kHz. The figures below are from the extracted layout, in the run `signoff run signoff/cdac.toml` of the clean-clone CI run named above (10 mismatch draws at each corner).

| Figure | Value |
|---|---|
| verdict | SIGNOFF PASS, zero DRC errors, 202 devices and 40 ports match |
| core area | 55 686 um² |
| wiring capacitance, whole core | 2876 fF |
| wiring capacitance to VSS of XP, XN | 69.8 fF each |
| wiring capacitance to VSS of LP, LN | 95.8 fF each |
| boundary error at word 16, worst of the draws (limit at most 3 LSB) | 0.114 LSB at typ (0.057 to 0.114), 0.146 at slow_cold (0.088 to 0.146), 0.075 at fast_hot (0.018 to 0.075) |
| boundary error at word 0, draws | +3.78 to +3.84 LSB at typ, +3.73 to +3.90 LSB at every corner |
| boundary error at word 31, draws | -3.82 to -3.77 LSB at typ, -3.83 to -3.75 LSB at every corner |

The core alone reads about -0.08 LSB at word 16 without mismatch. In the whole converter, with the top-plate switch and its wire on L, the static DAC testbench reads 0.001 LSB there (`signoff sim signoff/sar10.toml dacstatic --corner typ --samples 0`).

## Verification

| Testbench | Kind | What it does |
|---|---|---|
| convert | command | trim search on the static DAC, then the whole converter on eight DC inputs (codes 20, 150, 333, 511, 512, 700, 888, 1003), then the model on the same inputs |
| track | deck | error of the sampled input after a full-scale step and after steps to mid-scale from codes 1003 and 20 |
| dacstatic | command | drivers and array as a transient with the real track and hold times, every trim word in the nominal run, and in a mismatch draw the search words, the held word and mid-code |
| noise | deck | .noise of the comparator at its integration bias, plus kT/C of X, both referred to the input by the gain from the array |
| offset | deck | slow ramp across the comparator up to its first decision, 30 mismatch samples |
| power | command | four conversions on transistors, plus OpenSTA on the routed controller |
| powerup | command | VDD, VREF, the inputs and the logic levels ramp from 0 V in 10 us with the 1 MHz clock running and RST_N low, RST_N is released 30 us after the ramp (the datasheet's wait), then the first conversion of an input at code 20 (project row powerup_first_code) |
| model | command | array by AC runs of the sampling unit and the termination at all 32 trim words, and leakage of X and L by DC runs, at the corner and again at 1.2 V and 27 C, then 200 mismatch draws, each trimmed on the second reading and judged on the first |
| hold | deck | leakage of X through its off switches, X 0.42 V below VCM for 3 us, on the capacitance and gain of X read from the array (row hold_leakage) |
| logic, reset, upset | command | self-checking SystemVerilog testbench, the reset test, and upsets of the state registers in every cycle, in Icarus |
| flow | command | stock OpenROAD flow of the controller, with slack at the slow and fast corners |
| array | command | the extracted capacitor core alone, each plate through 7.7 kOhm, AC responses of bits 0 to 9 at trim words 0, 16 and 31 (signoff/cdac.toml) |
| noise (signoff/comp.toml) | deck | the noise testbench on the comparator, for the row comp_noise that holds once the comparator is drawn |
| track (signoff/frontend.toml) | deck | the track testbench on the input multiplexer and the top-plate switches, for the row frontend_track_settling that holds once both are drawn |

The controller runs in ngspice as d_cosim under Icarus, and its outputs reach the analog blocks through the PDK's standard cells at transistor level. Every input of a testbench is fed through a real source: analog inputs through 1 kOhm with 1 pF at the pin, VREF through 50 Ohm, VDD through 1 Ohm, and logic inputs with 5 ns edges.

Four faults are planted in copies of the project and must be caught: the controller's result register taking the last trial word instead of the last decision (caught by the logic testbench), the comparator's input pair drawn at a tenth of its width (caught by the noise row at fast_hot), the wiring load of LP typed as 10 pF instead of 10 fF, which the model takes from its block simulations of the array (caught by the model's DNL at every corner), and one unit of the capacitor core's centroid pattern typed as bit 8 instead of bit 9 (caught by LVS of the core).

## Run time

The clean-clone CI run named above took 1009 s (16.8 minutes) of wall time on 8 cores with an empty HOME, and 109.0 CPU-minutes in all, the user and system time of `.ci/run` and all its children, which it prints at its end. The four configurations are signed off side by side. Their sign-off runs took 955 s and 105.5 CPU-minutes (sar10), 154 s and 1.3 CPU-minutes (frontend), 21 s and 0.9 CPU-minutes (cdac, with its layout checks and the LVS rerun of its planted fault) and 19 s and 0.4 CPU-minutes (comp). The rest went to the Python packages, the build and pytest. At this rate a machine with two cores needs about an hour for the whole run. A second clean-clone CI run, of commit 7bc4882, which changes only documents, plots and the run-time table's script, gave the same figure in every row and took 1084 s and 117.2 CPU-minutes, so the margin to the 120 CPU-minutes aimed for is small and moves with the machine's load.

`.ci/run` also prints the CPU time of every testbench run, which scripts/runtime.py reads from the run logs, the shell's `times` of each command testbench and ngspice's analysis time of each deck. The table gives those CPU-minutes for the same run, with the reruns of the planted faults under the testbench that they rerun.

| Configuration | Testbench | typ | slow_cold | fast_hot | Total |
|---|---|---|---|---|---|
| cdac | array | 0.2 (10 draws) | 0.2 (10 draws) | 0.2 (10 draws) | 0.6 |
| comp | noise | 0.3 | 0.3 | 0.2 | 0.8 |
| frontend | track | | 2.4 | | 2.4 |
| sar10 | convert | 16.0 | 15.8 | 15.8 | 47.6 |
| sar10 | dacstatic (nominal run and 10 draws) | 7.0 | 9.7 | 9.6 | 26.2 |
| sar10 | power | 8.8 | | | 8.8 |
| sar10 | powerup | 3.5 | 3.4 | 3.5 | 10.4 |
| sar10 | offset (30 draws) | 5.7 | | | 5.7 |
| sar10 | track | | 2.3 | | 2.3 |
| sar10 | model | 0.5 | 0.5 | 0.6 | 1.6 |
| sar10 | model, fault cdac_wires_lp_prefix | 0.5 | 0.7 | 0.7 | 1.9 |
| sar10 | flow | 1.5 | | | 1.5 |
| sar10 | noise | 0.1 | 0.1 | 0.2 | 0.4 |
| sar10 | noise, fault comp_narrow_pair | 0.1 | 0.1 | 0.1 | 0.4 |
| sar10 | hold, logic, reset, upset, and logic under the fault logic_last_decision | under 0.1 | | | under 0.1 |

The figures of the decks leave out ngspice's parsing and set-up, so the hold testbench reads under a second a corner, although each run takes about 3 s. CPU time on these machines rises with the load. The same comparator deck took 7.6 s alone and 14 s with seven others beside it, and the convert runs took 278 to 300 s in one earlier sign-off and 463 to 485 s in another of the same code, so compare figures of different runs with care. The longest testbench is convert, whose four runs of two conversions took 225 to 236 s of CPU each, with a trim search of 23 to 25 s, 15.8 to 16.0 CPU-minutes a corner. Its runs are dominated by transistor evaluation at the time points that the clock edges and the comparator's step guard require (see the note on the converter's run time). The static DAC testbench reads every trim word only in its nominal run, and a mismatch draw reads at the corner only the words that its rows need (see the note on the static DAC testbench's run time). The model's draws convert all inputs of a call bit by bit together (see the note on the model's run time).

## Documents

- `doc/design_review.rst` holds the design review of the plan: each failing case, its severity, its fix and the testbench that covers it.
- `doc/failures/` holds a short note on each design failure met so far, with its cause and fix.
- `doc/crossings/` holds the configuration and the results of the runs at the crossings of process, supply and temperature beyond the three sign-off corners, which stay outside CI.
- `tables/` holds the gm/ID, on-resistance and inverter delay tables that the sizes come from, generated by `scripts/tables.py`.
