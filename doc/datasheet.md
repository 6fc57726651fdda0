# sar10 datasheet

sar10 is a 10-bit, 83.3 kS/s, fully differential SAR ADC hard macro in IHP SG13G2. It converts either the differential sense channel of a MEMS accelerometer (INP, INN) or a temperature input (TP, TN), chosen by SEL, with a 1 MHz clock and 12 cycles a conversion. The DAC is a split binary-weighted cap_cmim array on each side, with the two 5-bit sub-arrays joined by one unit in parallel with a 5-bit bank of fractional capacitors. You set the bank with the static TRIM pins once for each part, and the bank then takes out the boundary error that processing leaves at the 31 sub-array boundaries, so that DNL stays below 0.75 LSB.

## Block diagram

```
 INP,INN ─┐                          VBP,VBN          BP[11:0], BN[11:0]
 TP,TN ───┴── inmux ─────────────── drvs x12 ─┐
              (on in track)         drv  x12 ─┴── cdac: MSB array ─ bridge + bank ─ LSB array
                                                      │ XP,XN            │ LP,LN
 TRIM[4:0] ── trimbuf ── bank gates                   ├── topsw ── VCM ── vcmgen ── VREF
                                                      └── comp ── CMP ──┐
 CLK, RST_N, SEL ── sar_ctrl ◄───────────────────────────────────────────┘
                    ├─ TRK, TRK_TOP, CMP_EN, MSEL, DP[9:0], DN[9:0] ── buffers ── drivers, mux, switches
                    └─ DOUT[9:0], DCH, EOC
```

The input multiplexer (inmux) connects the selected channel to the bottom plates of the MSB sub-arrays during track. The top plates XP and XN and the LSB sub-array nodes LP and LN sit at VCM through the top-plate switches (topsw) until the sampling instant. The bottom-plate drivers are inverters between VREF and VSS, the comparator is a PMOS-input StrongARM latch, and the controller (sar_ctrl) is synchronous logic from the kit's standard cells. VCM is derived from VREF, so VREF is the only source of charge for the DAC.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| VREF | reference | 0.9 V, the only source of the drivers and of VCM |
| INP, INN | analog in | sense channel, 0 to 0.9 V each, common mode VREF / 2 |
| TP, TN | analog in | temperature channel, 0 to 0.9 V each, common mode VREF / 2 |
| CLK | in | 1 MHz clock |
| RST_N | in | asynchronous active-low reset, returns the converter to track |
| SEL | in | 0 for the sense channel, 1 for temperature |
| TRIM[4:0] | in | static trim word, 16 is mid-code |
| DOUT[9:0] | out | offset binary result |
| DCH | out | channel of DOUT, the SEL value of that conversion |
| EOC | out | high for one clock cycle when DOUT and DCH change |

The result is code = floor(Vd / LSB) + 512, clamped to 0 and 1023, with Vd = V(INP) − V(INN) (or V(TP) − V(TN)) and LSB = 2 VREF / 1024 = 1.758 mV. Gain and offset are not trimmed.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| VREF | | 0.9 | | V |
| junction temperature | -40 | 27 | 85 | C |
| CLK frequency | | 1 | | MHz |
| sample rate | | 83.3 | | kS/s |
| source impedance of each analog input | | 1 kOhm with 1 pF | | |
| source impedance of VREF | | 50 Ohm | | |

Every figure below was simulated with the analog inputs driven through 1 kOhm with 1 pF at the pin, VREF through 50 Ohm, VDD through 1 Ohm and logic inputs with 5 ns edges. Drive the inputs from a source that settles the 1 pF and the sampling capacitance of about 3.8 pF a side within the track cycle, and decouple VREF so that it supplies the DAC's switching charge with a droop under about 0.1 LSB.

The drawn capacitor core is 55 686 um² (`signoff run signoff/cdac.toml`). The other blocks are not drawn yet, so the area of the whole macro is not known.

## Conversion timing

Every register of the controller changes on the rising edge of CLK. The comparator evaluates while CLK is low, so the DAC settles during the high half of each cycle and the comparator decides during the low half.

| Cycle | TRK_TOP | TRK | What happens |
|---|---|---|---|
| 0 | 1 | 1 | Track. SEL is sampled on the rising edge that starts this cycle. The selected input charges the bottom plates of the MSB sub-arrays, and the top plates sit at VCM. EOC is high, and DOUT and DCH hold the previous result. |
| 1 | 0 | 1 | The top-plate switches open on the rising edge that starts this cycle. This is the sampling instant. |
| 2 | 0 | 0 | The input switches open, the drivers take the MSB trial code, and the comparator decides bit 9. |
| 3 to 11 | 0 | 0 | Each rising edge applies the last decision and the next trial, and the comparator decides bits 8 to 0. |

The rising edge that ends cycle 11 loads DOUT and DCH, asserts EOC for one cycle and starts cycle 0 of the next conversion. Read DOUT and DCH on the rising edge after EOC goes high, or at any time until the next EOC. SEL is sampled on the same edge that raises EOC, so a change of SEL that settles before that edge applies to the conversion that starts there, and DCH tells you which channel each result belongs to.

RST_N can be asserted at any time. It forces the converter into track at once and clears DOUT, DCH and EOC. Its release is synchronised by two flip-flops, so the first track cycle starts on the third rising edge after RST_N goes high and the first EOC follows 12 cycles later. The first result after reset is valid.

VCM comes from a divider of VREF with a time constant of about 30 us in track at typ, so it is still low for tens of microseconds after power-up. Hold RST_N low for at least 30 us after VDD and VREF have reached their values. The powerup testbench ramps VDD, VREF, the inputs and every logic level from 0 V in 10 us with RST_N low and the 1 MHz clock running, releases RST_N 30 us after the end of the ramp and converts a negative full-scale input (code 20), which takes XN furthest below VCM for most of the conversion. The first code was exact at every corner, although VCM was still below VREF / 2 at the first track cycle:

| Corner | VCM at the release of RST_N | VCM at the first track cycle | First code, input at code 20 |
|---|---|---|---|
| typ | 0.3941 V | 0.3982 V | 20 |
| slow_cold | 0.3650 V | 0.3690 V | 20 |
| fast_hot | 0.4246 V | 0.4277 V | 20 |

With a wait of 20 us the first code was 21 at fast_hot (VCM 0.4117 V at the first track cycle), so 30 us is the shortest wait, in steps of 10 us, that gives the right first code at every corner. The earlier advice of about 200 us came from six time constants of the divider, which bring VCM within 1 mV of VREF / 2; the first code of this input does not need that. A positive full-scale input at code 1003 was 1002 at typ with no wait, and 1002 at fast_hot for every wait from 5 to 150 us, where its last decision lies 0.34 mV from the comparator's threshold, so it could not show VCM there (see the note on the first code after power-up). Those runs were on the schematic comparator. On the drawn comparator, code 1003 at fast_hot converts as 1002 after power-up and in the convert testbench alike (see the note on code 1003 at fast_hot). Run: `signoff sim signoff/sar10.toml powerup --corner typ`, and the same with `--corner slow_cold` and `--corner fast_hot`, each about 2.7 CPU-minutes.

TRIM is a static input. Change it only while the part is held in reset or while you discard the next two results, because a change during a conversion moves the LSB sub-array's weight in the middle of the bit cycles.

## Electrical characteristics

The figures come from the sign-off run inside a clean-clone CI run (`bash .ci/run`, which runs `signoff run` on every configuration in signoff/ with fixed seeds) of commit 12ae9a4, unless a row names another run. Later commits change only documents, plots and the plotting script. The corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, worst-case passives) and fast_hot (ff, 1.32 V, 85 C, best-case passives). In the Source column, "extracted" means ngspice on the transistor schematics of the blocks with the capacitor core and the comparator extracted from their layouts, and "model" means the Python charge model whose parameters come from AC and DC runs of the extracted array and from the noise testbench at the same corner. The switches, drivers and controller buffers are schematics in every row.

| Parameter | Limit | typ | slow_cold | fast_hot | Testbench | Source |
|---|---|---|---|---|---|---|
| worst code error of the 8 DC inputs | at most 1 LSB at typ, 2 LSB at every corner | 0 | 0 | 1 | convert | extracted |
| input settling in one track cycle, worst of three steps | at most 0.5 LSB | | 0.014 LSB | | track | extracted |
| boundary error after trim, worst of 10 draws | at most 0.25 LSB | 0.064 | 0.063 | 0.140 | dacstatic | extracted |
| boundary error at mid-code, worst of 10 draws | at most 3 LSB | 0.064 | 0.098 | 0.140 | dacstatic | extracted |
| trim range, nominal | at least 3 LSB | 3.69 | 3.71 | 3.62 | dacstatic | extracted |
| trim step, nominal | at most 0.3 LSB | 0.260 | 0.262 | 0.264 | dacstatic | extracted |
| DNL, worst of 200 trimmed draws | below 0.75 LSB | 0.514 | 0.545 | 0.490 | model | model |
| INL, worst of 200 trimmed draws | below 1.5 LSB | 0.285 | 0.304 | 0.302 | model | model |
| input-referred noise, kT/C and comparator | at most 0.70 mV rms | 0.263 | 0.189 | 0.342 | noise | extracted, comparator estimate from .noise |
| power at 1.2 V, 27 C | at most 6 uW | 2.73 uW | | | power | extracted, controller routed |
| model codes against transistor codes, 8 DC inputs | within 1 LSB | 0 | 0 | 1 | convert | model and extracted |
| first code after power-up, input at code 20, RST_N released 30 us after the 10 us ramp (a row of the project's own) | 0 LSB from the code of convert | 0 | 0 | 0 | powerup | extracted |
| SNDR, worst of 200 draws (stretch) | at least 56 dB | 59.94 | 60.33 | 59.33 | model | model |
| controller testbench, failures in 3000 conversions | 0 | 0 | | | logic | RTL |
| unknown outputs after reset | 0 | 0 | | | reset | RTL |
| controller route violations | 0 | 0 | | | flow | routed |
| controller worst slack, slow and fast Liberty corners with 5 % derate | at least 0 ns | 0.286 ns, 0.118 ns | | | flow | routed |

Four more rows are the project's own and gate CI like the others:

| Parameter | Limit | typ | slow_cold | fast_hot | Testbench | Source |
|---|---|---|---|---|---|---|
| charge lost by X through its off switches in 3 us, 0.42 V below VCM, referred to the input | at most 0.25 LSB | 0.002 | 0.0005 | 0.204 | hold | extracted |
| comparator threshold without mismatch | within ±0.3 mV | -0.165 mV | -0.103 mV | -0.212 mV | offset | extracted |
| model's boundary error against the transistors', held trim word and either side, largest difference | at most 0.05 LSB | 0.011 | 0.012 | 0.0495 | dacstatic | model and extracted |
| upsets of the controller's state after which no EOC follows within 40 edges, of 192 | 0 | 0 | | | upset | RTL |

The following figures are reported and gate nothing:

| Figure | typ | slow_cold | fast_hot | Testbench | Source |
|---|---|---|---|---|---|
| comparator offset, sigma of 30 mismatch draws | 2.45 mV | | | offset | extracted |
| comparator noise alone with the drawn core's kT/C (comp_noise, signoff/comp.toml) | 0.261 mV rms | 0.188 mV rms | 0.339 mV rms | noise | extracted |
| comparator resolution at the convert time step (stretch, aim 0.1 mV; the trip rows from `signoff run signoff/comp.toml` after the trip testbench's rework) | 0.010 mV | 0.010 mV | 0.010 mV | trip | extracted |
| comparator hysteresis (stretch, aim 0.1 mV, missed) | 0.205 mV | 0.103 mV | 0.282 mV | trip | extracted |
| comparator threshold shift, X at VCM against 13 mV below (stretch, aim 0.1 mV) | 0.0002 mV | 0.021 mV | 0.0002 mV | trip | extracted |
| worst single boundary step, nominal, which no trim reaches | 0.084 LSB | 0.119 LSB | 0.205 LSB | dacstatic | extracted |
| worst single boundary step in the 10 mismatch draws of each corner | | 0.347 LSB (worst of all three corners) | | dacstatic | extracted |
| leakage current of X, 0.42 V below VCM | | | 0.43 nA | hold | extracted |
| trim word of the static search, nominal | 16 | 16 | 16 | dacstatic, convert | extracted |
| trim word of the production procedure on the model, nominal, chosen at 1.2 V and 27 C | 16 | 16 | 16 | convert | model |
| trim words chosen in the boundary draws | 16 in all 10 | 16 in 9, 15 in one | 16 in all 10 | dacstatic | extracted |
| VCM at the first track cycle, after the testbench's pull | 0.4499 V | 0.4499 V | 0.4500 V | convert | extracted |
| range of LP and LN through the 8 conversions | 0.045 to 0.867 V | 0.044 to 0.862 V | 0.046 to 0.874 V | convert | extracted |
| power split: VDD, VREF, controller | 0.33, 1.07, 1.33 uW | | | power | extracted, controller routed |

At fast_hot the input at code 1003 converts as 1002, where the model gives 1003, which the rows allow (1 LSB). Inside the converter that decision lies on the comparator's threshold, because X moves by about 0.3 mV as the comparator starts, so any small difference turns it (see the note on code 1003 at fast_hot). The power of the controller comes from OpenSTA on the routed netlist with the switching activity of 200 conversions of its testbench, at the typical Liberty corner. DNL and INL are taken over the whole code range of each draw after the production trim, with the comparator noise left out. The trim word of each draw is chosen on the array read at the corner's process with 1.2 V and 27 C, and the figures are taken on the array read at the corner. SNDR includes the noise and the mismatch of the draw.

## Production trim

The trim word is chosen once for each part at 1.2 V and 27 C and then held over supply and temperature. The procedure reads only output codes, so you can run it on a tester with a fine DC source or a slow ramp at INP and INN.

1. Apply TRIM = 16 and reset the part.
2. Find the transition levels of the codes 32k − 2 to 32k + 3 around each of the 31 sub-array boundaries (k = 1 to 31), for example by stepping Vd in 0.05 LSB steps and averaging several conversions at each step.
3. For each boundary, divide the width of code 32k − 1 by the mean width of codes 32k − 2, 32k and 32k + 1 and subtract one. The mean of these 31 values is the boundary error in LSB. Gain and reference errors cancel in the ratio.
4. Step the trim word by secant from 16, with a starting slope of −0.25 LSB a word, and repeat steps 2 and 3 at each new word, for at most eight reads in all. A read of −1 or below means a missing code, where the error no longer follows the word, so use such a read only to set the direction.
5. Keep the word whose boundary error lies closest to zero, and program it into TRIM for the life of the part.

Averaging over all 31 boundaries keeps a single wide MSB step (such as 511 to 512), which no trim can take out, from pulling the word away from the best mean. The procedure is model/trim.py, and the model testbench trims each of its 200 mismatch draws with it. It was not run on output codes of the transistor-level converter, which would take hundreds of conversions a word.

## What is not signed off

Every row of the specification is built and met at every corner in the run above. signoff/pending holds the row of the front-end switches, which holds only once the input multiplexer and the top-plate switches are drawn; their schematics meet it. The following are not signed off or not known:

- The switches, drivers, controller buffers and the other blocks outside the capacitor core and the comparator are not drawn, so every figure rests on their schematics with estimated wire loads, and the area of the whole macro is not known.
- The comparator's hysteresis, the shift of its threshold after a decision of the opposite sign, is 0.10 to 0.28 mV on the drawn comparator and misses the 0.1 mV aimed for at every corner. It gates nothing (see the note on code 1003 at fast_hot).
- Noise is an estimate from .noise of the comparator at its integration bias plus kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient.
- DNL, INL and SNDR come from the model, whose parameters come from block simulations of the extracted array at the same corner. The transistor-level converter was run on 8 DC inputs at each corner, not on a ramp or a sine.
- The production trim procedure was run on the model only, not on output codes of the transistor-level converter.
- The wait after power-up was simulated with one input (code 20) and one supply ramp (10 us from 0 V) at the three corners, not over the input range or at the crossings.

## Rerunning the figures

Every figure above can be rerun from the project root. `make setup` installs the Python packages first.

| Target | What it runs |
|---|---|
| `make test` | pytest, then `signoff run` on every configuration in signoff/, as CI does |
| `make convert` | the whole converter on the eight DC inputs at typ |
| `make hold` | the leakage of X at fast_hot |
| `make layout`, `make layout-png` | the capacitor core and the comparator, and their pictures |
| `make flow` | the controller through the stock OpenROAD flow |
| `make datasheet` | the plots below, from the last sign-off run in build/signoff/sar10 |

One testbench at one corner runs as `signoff sim signoff/sar10.toml BENCH --corner CORNER`.

## Plots

Every plot is generated by scripts/plots.py (`make datasheet`) from the sign-off run named in its footer, except the layouts, which scripts/layout_png.py draws from the core and the comparator that `make layout` writes.

![DNL and INL of the worst trimmed draws at typ](plots/dnl_inl.png)

DNL and INL of the draws with the worst DNL and the worst INL of the model's 200 trimmed mismatch draws at typ (model). The script rebuilds the draws from the parameters that the model testbench saved and stops unless its worst figures equal the printed ones.

![Output spectrum of a full-scale sine at typ](plots/spectrum.png)

Spectrum of the draw with the worst SNDR at typ, a coherent sine of 4096 samples at -0.5 dBFS (67 cycles) with the comparator noise and the mismatch of that draw (model).

![Boundary error against trim word](plots/trim.png)

Mean boundary error of the 31 sub-array boundaries against the trim word at the three corners, with the word that the static search chose boxed (extracted array, nominal runs of the static DAC testbench).

![One conversion at slow_cold](plots/conversion_slow_cold.png)

XP, XN, LP and LN through the first conversion of the convert testbench at slow_cold, input at code 1003 (extracted capacitor core and comparator with the transistor blocks).

![Capacitor core](plots/cdac_layout.png)

The drawn capacitor core, 55 686 um², which passes DRC and LVS in `signoff run signoff/cdac.toml`.

![Comparator](plots/comp_layout.png)

The drawn comparator, 17.7 x 20.5 um (362 um² as LVS reports it), which passes DRC and LVS in `signoff run signoff/comp.toml`. The input pair in common centroid sits at the bottom inside a substrate ring, with the integration capacitors over it, and the latch, reset, set-reset and clock gate rows above the ring.
