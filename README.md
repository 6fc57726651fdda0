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

The figures in this section come from the whole sign-off run inside a clean-clone CI run (`bash .ci/run`, which runs `signoff run` on every configuration in signoff/ with fixed seeds) of commit 12ae9a4, whose later commits change only documents, plots and the plotting script, unless the text names another run. In the Source column, "extracted" means ngspice on the transistor schematics of the blocks with the capacitor core and the comparator extracted from their layouts by Magic and estimated wire loads outside them, "model" means the Python charge model with parameters taken from AC and DC runs of the extracted array and from the noise testbench at the same corner, and "RTL" or "routed" means the controller alone. The switches, drivers and controller buffers are not drawn, so they are schematics in every row. The datasheet (doc/datasheet.md) gives the same figures for an integrator, with the reported figures, the timing, the production trim and the plots.

| Row | Limit | typ | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| 8 DC inputs, worst code error (dc_typical) | at most 1 LSB | 0 | | | extracted |
| the same at every corner (dc_corners) | at most 2 LSB | 0 | 0 | 1 | extracted |
| track settling, worst of three steps | at most 0.5 LSB | | 0.014 | | extracted |
| boundary error after trim, worst of 10 draws | at most 0.25 LSB | 0.064 | 0.063 | 0.140 | extracted |
| boundary error at mid-code, worst of 10 draws | at most 3 LSB | 0.064 | 0.098 | 0.140 | extracted |
| trim range | at least 3 LSB | 3.69 | 3.71 | 3.62 | extracted |
| trim step | at most 0.3 LSB | 0.260 | 0.262 | 0.264 | extracted |
| DNL, worst of 200 trimmed draws | below 0.75 LSB | 0.514 | 0.545 | 0.490 | model |
| INL, worst of 200 trimmed draws | below 1.5 LSB | 0.285 | 0.304 | 0.302 | model |
| input-referred noise (kT/C and comparator .noise) | at most 0.70 mV rms | 0.263 | 0.189 | 0.342 | extracted, estimate from .noise |
| power at 1.2 V, 27 C | at most 6 uW | 2.73 | | | extracted and routed controller |
| model codes against transistor codes | within 1 LSB | 0 | 0 | 1 | model and extracted |
| leakage of X over 3 us, referred to the input (project row) | at most 0.25 LSB | 0.002 | 0.0005 | 0.204 | extracted |
| first code after power-up, RST_N released 30 us after a 10 us ramp, input at code 20 (project row) | 0 LSB from the code of convert | 0 | 0 | 0 | extracted |
| model's boundary error against the transistors', held word and either side (project row) | at most 0.05 LSB | 0.011 | 0.012 | 0.0495 | model and extracted |
| comparator offset without mismatch (project row) | within ±0.3 mV | -0.165 | -0.103 | -0.212 | extracted |
| SNDR, worst draw (stretch) | at least 56 dB | 59.94 | 60.33 | 59.33 | model |
| comparator offset, sigma of 30 draws (reported) | none | 2.45 mV | | | extracted |
| controller testbench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL |
| upsets of the controller's state left without an EOC (project row) | 0 | 0 of 192 | | | RTL |
| controller route violations, slack slow and fast | 0, at least 0 ns | 0, 0.286 ns, 0.118 ns | | | routed |

The boundary rows draw 10 mismatch samples at each corner. Every draw held the mid-code word 16 except one at slow_cold, which held 15. The worst single boundary step, which no trim reaches, is 0.084, 0.119 and 0.205 LSB in the nominal runs at typ, slow_cold and fast_hot (printed by dacstatic, not a row). The model's production trim picks word 16 at every corner, the same word as the static search (convert prints both). At fast_hot the input at code 1003 converts as 1002 on the drawn comparator, whose threshold lies 0.21 mV from zero without mismatch, and the model gives 1003, so dc_corners and model_agreement read 1 LSB there (see the note on code 1003 at fast_hot). The model's boundary error lies within 0.012 LSB of the transistors' at typ and slow_cold, but only 0.0005 LSB inside its row at fast_hot, where the model reads +0.044 LSB at word 16 against +0.087 LSB on transistors. At the trim conditions (1.2 V, 27 C) the two agree within 0.003 LSB at the fast process (design review, R23), so the difference comes with the corner's supply and temperature, and its cause in the model was not traced. Power splits into 0.33 uW from VDD, 1.07 uW from VREF and 1.33 uW for the clock-gated controller (see the note on controller power). The hold row at fast_hot is 0.43 nA of leakage from X held 0.42 V below VCM, on the capacitance and gain of X read from the array in the same testbench. After a power-up, the first code was exact at every corner with RST_N released 30 us after VDD and VREF reached their values, while VCM was still 22 to 81 mV low (0.398, 0.369 and 0.428 V at the first track cycle). With 20 us it was one LSB high at fast_hot (see the note on the first code after power-up). In the convert runs, which pull VCM to half of VREF in the testbench before the clock starts, VCM stood at 0.4499 to 0.4500 V at the first track cycle, and LP and LN stayed between 0.044 and 0.874 V at every corner, as the plan expects (see the note on the converter's run time).

The datasheet's plots are drawn by `make datasheet` from the last sign-off run (RUN=build/signoff/sar10 by default).

The sign-off command `signoff` judges these rows against the specification's limits at the three corners (typ: tt, 1.2 V, 27 C; slow_cold: ss, 1.08 V, -40 C; fast_hot: ff, 1.32 V, 85 C). Only a last line of `SIGNOFF PASS` counts as signed off. In that run cdac, comp and sar10 end with `SIGNOFF PASS` and every planted fault is caught. The comparator has a configuration of its own (signoff/comp.toml), which checks its layout with the kit's KLayout deck, Magic and netgen and holds the row comp_noise on the extracted comparator alone with the sampled capacitance of the extracted core (0.261, 0.188 and 0.339 mV rms at typ, slow_cold and fast_hot), and ends with `SIGNOFF PASS`. The input multiplexer with the top-plate switches (signoff/frontend.toml) meets its row on the schematics (frontend_track_settling 0.014 LSB) and ends with `SIGNOFF OPEN`, because those blocks are not drawn and their row stands in signoff/pending.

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

Other targets: `make tables` regenerates the sizing tables from ngspice, `make synth` synthesises the controller, `make flow` takes it through the stock OpenROAD flow, `make hold` runs the top-plate leakage testbench at fast_hot, `make layout` draws the capacitor core and the comparator and `make layout-png` draws their pictures.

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

## Comparator

The comparator is drawn by `layout/comp.py`, a gdstk script that `make layout` runs beside the core's, to build/layout/comp.gds. It is 17.7 x 20.5 um (362 um² as LVS reports it).

![Comparator, extracted and signed off in signoff/comp.toml](doc/plots/comp_layout.png)

The input pair sits at the bottom in two rows of 1 um fingers, dummy, A, A, B, B, dummy over dummy, B, B, A, A, dummy, so each device of the pair is four fingers in common centroid with a dummy at each end of each row. The two integration capacitors lie over the pair, drawn alike and mirrored, each strapped to its drain column. A closed substrate ring surrounds the pair and its capacitors. Above the ring sit the latch, the reset switches and the set-reset latch, every device of a pair mirrored about the vertical centre line, then the clock gate and enable rows, so every clocked device stays behind the ring. The nets run on Metal3 channels, where each net of a pair runs over its partner's mirrored stubs and RST runs on two tracks, one either side of LP and LN. The only part that is no mirror image is the crossover of the pair's lower row at the centre line, where DP and DN, and INP and INN, must change places on different layers.

Every device is drawn as the kit's PCell draws it. `scripts/pcell_compare.py` (run by pytest with `$PYTHON_EXE`) places the kit's PCell of every size in cells/comp.spice beside the script's own device and finds no difference on Activ, GatPoly, Cont, Metal1, pSD, NWell, MIM, Metal5, Vmim and TopMetal1 (XOR in KLayout). In the extraction the mirrored nets agree within 1 % in total capacitance (DP 5.63 against DN 5.58 fF, LP 9.21 against LN 9.20 fF), and INP and INN within 2.3 %.

Without mismatch the drawn comparator's threshold lies -0.165, -0.103 and -0.212 mV from zero at typ, slow_cold and fast_hot (project row comparator_offset_nominal, at most 0.3 mV either way). The first drawing, with the channel tracks packed without regard to symmetry, had -7.26 mV at typ. RST then coupled 2.80 fF onto LP and 1.29 fF onto LN, and every code of the convert testbench came out 5 LSB low. Routing the pairs as mirror images brought it to -0.17 mV.

The trip testbench (signoff/comp.toml) drives the extracted comparator through the array with the convert testbench's clock, time step and options, and bisects its threshold at X to 0.02 mV. It resolves 0.01 mV at every corner. The threshold moves by no more than one bracket between X at VCM and X 13 mV below it, as during a conversion, and by under 0.00001 mV with a guard ten times finer. After a strong high decision the threshold lies 0.10 to 0.28 mV above where it lies after a strong low one, so the hysteresis misses the 0.1 mV aimed for at every corner (0.205, 0.103 and 0.282 mV at typ, slow_cold and fast_hot). Two inverters on each side between the latch nodes and the set-reset latch, with the latch's nets kept away from the analog nodes in the layout, brought it to 0.005 mV on copies of the netlist, a change of topology that is not made here. These trip figures come from `signoff run signoff/comp.toml` on the commit after the CI runs named above, which reworked the trip testbench's search; the CI runs gave the same picture (hysteresis 0.200, 0.100 and 0.296 mV). The three figures are stretch rows, printed and not gating. See the note on code 1003 at fast_hot.

## Verification

| Testbench | Kind | What it does |
|---|---|---|
| convert | command | trim search on the static DAC, then the whole converter on eight DC inputs (codes 20, 150, 333, 511, 512, 700, 888, 1003), each run starting with VCM pulled to half of VREF by the testbench for 6 us, then the model on the same inputs |
| track | deck | error of the sampled input after a full-scale step and after steps to mid-scale from codes 1003 and 20 |
| dacstatic | command | drivers and array as a transient with the real track and hold times, every trim word in the nominal run, and in a mismatch draw the search words, the held word and mid-code; the nominal run also reads the array for the model and compares its boundary error with the transistors' at the held word and either side (row model_boundary) |
| noise | deck | .noise of the comparator at its integration bias, plus kT/C of X, both referred to the input by the gain from the array |
| offset | deck | slow ramp across the comparator up to its first decision, then five halvings of that bracket by single decisions from a held input, 30 mismatch samples and the nominal comparator at every corner |
| power | command | four conversions on transistors, plus OpenSTA on the routed controller |
| powerup | command | VDD, VREF, the inputs and the logic levels ramp from 0 V in 10 us with the 1 MHz clock running and RST_N low, RST_N is released 30 us after the ramp (the datasheet's wait), then the first conversion of an input at code 20 (project row powerup_first_code) |
| model | command | array by AC runs of each side's own sampling unit and termination at all 32 trim words, and leakage of X and L of each side by DC runs, at the corner and again at 1.2 V and 27 C, then 200 mismatch draws, each trimmed on the second reading and judged on the first |
| hold | deck | leakage of X through its off switches, X 0.42 V below VCM for 3 us, on the capacitance and gain of X read from the array (row hold_leakage) |
| logic, reset, upset | command | self-checking SystemVerilog testbench, the reset test, and upsets of the state registers in every cycle, in Icarus |
| flow | command | stock OpenROAD flow of the controller, with slack at the slow and fast corners |
| array | command | the extracted capacitor core alone, each plate through 7.7 kOhm, AC responses of bits 0 to 9 at trim words 0, 16 and 31 (signoff/cdac.toml) |
| noise (signoff/comp.toml) | deck | the noise testbench on the extracted comparator alone, with the sampled capacitance of the extracted core, its bank gates driven from ideal sources (row comp_noise) |
| trip (signoff/comp.toml) | command | the threshold of the extracted comparator through the array at the convert testbench's time step, after a wait, at the conversion's common mode, after a strong decision of either sign and with a guard ten times finer (stretch rows comp_resolution, comp_hysteresis, comp_cm_shift) |
| track (signoff/frontend.toml) | deck | the track testbench on the input multiplexer and the top-plate switches, for the row frontend_track_settling that holds once both are drawn |

The controller runs in ngspice as d_cosim under Icarus, and its outputs reach the analog blocks through the PDK's standard cells at transistor level. Every input of a testbench is fed through a real source: analog inputs through 1 kOhm with 1 pF at the pin, VREF through 50 Ohm, VDD through 1 Ohm, and logic inputs with 5 ns edges.

Four faults are planted in copies of the project and must be caught: the controller's result register taking the last trial word instead of the last decision (caught by the logic testbench), the comparator's input pair drawn at a tenth of its width, in its schematic and its layout (caught by the noise row at fast_hot), the wiring load of LP typed as 10 pF instead of 10 fF, which the model takes from its block simulations of the array (caught by the model's DNL at every corner), and one unit of the capacitor core's centroid pattern typed as bit 8 instead of bit 9 (caught by LVS of the core).

## Run time

The clean-clone CI run named above took 904 s (15.1 minutes) of wall time on 8 cores with an empty HOME, and 97.6 CPU-minutes in all, the user and system time of `.ci/run` and all its children, which it prints at its end. The four configurations are signed off side by side. Their sign-off runs took 866 s and 88.0 CPU-minutes (sar10), 339 s and 7.0 CPU-minutes (comp, with the layout checks of the comparator and the capacitor core), 142 s and 1.0 CPU-minutes (frontend) and 22 s and 0.8 CPU-minutes (cdac, with its layout checks and the LVS rerun of its planted fault). The rest went to the Python packages, the build and pytest. The earlier run of commit a827ab3 on a clean clone held to two cores of an 8-core machine took 4537 s and 145.8 CPU-minutes, each ngspice run costing about 1.5 times its CPU time on 8 cores while the four configurations shared two cores, so a machine with two cores leaves less room than the CPU-minutes suggest. The same run on 8 cores took 90.7 to 117.2 CPU-minutes with the machine's load. A second clean-clone CI run, of commit 36c0168, which changes only documents, plots and the plotting script, ran while other simulations shared the machine. It was green with the same figure in every row, but took 1274 s and 123.2 CPU-minutes, every testbench about 30 % more than in the run above, which is over the 120 CPU-minutes aimed for. Keep the machine free of other work while CI runs.

`.ci/run` also prints the CPU time of every testbench run, which scripts/runtime.py reads from the run logs, the shell's `times` of each command testbench and ngspice's analysis time of each deck. The table gives those CPU-minutes for the same run, with the reruns of the planted faults under the testbench that they rerun.

| Configuration | Testbench | typ | slow_cold | fast_hot | Total |
|---|---|---|---|---|---|
| cdac | array | 0.2 (10 draws) | 0.2 (10 draws) | 0.2 (10 draws) | 0.5 |
| comp | noise | 0.3 | 0.3 | 0.3 | 0.9 |
| comp | trip | 2.2 | 2.3 | 1.9 | 6.4 |
| frontend | track | | 2.2 | | 2.2 |
| sar10 | convert | 12.6 | 12.1 | 12.8 | 37.5 |
| sar10 | dacstatic (nominal run with the model's reading, and 10 draws) | 6.0 | 7.8 | 7.7 | 21.5 |
| sar10 | power | 6.5 | | | 6.5 |
| sar10 | powerup | 2.8 | 2.6 | 2.7 | 8.1 |
| sar10 | offset (30 draws at typ, nominal at every corner) | 8.1 | 0.2 | 0.3 | 8.6 |
| sar10 | track | | 2.6 | | 2.6 |
| sar10 | model | 0.5 | 0.6 | 0.7 | 1.7 |
| sar10 | model, fault cdac_wires_lp_prefix | 0.5 | 0.6 | 0.7 | 1.9 |
| sar10 | flow | 1.2 | | | 1.2 |
| sar10 | noise | 0.1 | 0.1 | 0.2 | 0.4 |
| sar10 | noise, fault comp_narrow_pair | 0.1 | 0.1 | 0.1 | 0.4 |
| sar10 | hold, logic, reset, upset, and logic under the fault logic_last_decision | under 0.1 | | | under 0.1 |

The figures of the decks leave out ngspice's parsing and set-up, so the hold testbench reads under a second a corner, although each run takes about 3 s. CPU time on these machines rises with the load. The same comparator deck took 7.6 s alone and 14 s with seven others beside it, and the convert runs took 278 to 300 s in one earlier sign-off and 463 to 485 s in another of the same code, so compare figures of different runs with care. The longest testbench is convert, whose four runs of two conversions took 171 to 183 s of CPU each, with a trim search of about 21 s, 12.1 to 12.8 CPU-minutes a corner. In the run of commit a827ab3 it took 15.8 to 16.0 CPU-minutes a corner, with a hold of 150 us before the first conversion that a bench pull of VCM and a hold of 20 us have since replaced. The two runs had different loads beside them, so the saving is not known more closely (see the note on the converter's run time). Its runs are dominated by transistor evaluation at the time points that the clock edges and the comparator's step guard require. The static DAC testbench reads every trim word only in its nominal run, and a mismatch draw reads at the corner only the words that its rows need (see the note on the static DAC testbench's run time). The model's draws convert all inputs of a call bit by bit together (see the note on the model's run time).

## Documents

- `doc/design_review.rst` holds the design review of the plan: each failing case, its severity, its fix and the testbench that covers it.
- `doc/failures/` holds a short note on each design failure met so far, with its cause and fix.
- `doc/crossings/` holds the configuration and the results of the runs at the crossings of process, supply and temperature beyond the three sign-off corners, which stay outside CI.
- `tables/` holds the gm/ID, on-resistance and inverter delay tables that the sizes come from, generated by `scripts/tables.py`.
