# Model testbench run time

## What failed

The model testbench runs at each of three corners and again at each corner under a planted fault, so six times in every sign-off, and the whole sign-off must fit in 120 CPU-minutes. One run took 144.0 CPU-seconds at fast_hot (141.0 s user and 3.0 s system, `/usr/bin/time -v signoff sim signoff/sar10.toml model --corner fast_hot --out build/signoff/model_fh_before`, model on the schematic's array). Apart from the ngspice runs that read the array, the time went into the Python of the 200 trimmed mismatch draws.

## Cause

Each draw bisected the transition levels five times, with 40 conversion calls each. Three were trim reads of the 155 codes around the 31 sub-array boundaries at the trim conditions (words 15, 16 and 17 in each of the first 30 draws at fast_hot), one more was at the corner for the draw's boundary error, and one covered all 1023 codes for DNL and INL. A conversion call stepped through its 10 bits on each side with some 50 small numpy operations. At every step it rebuilt the plate steps of every input from the bits of its code and recomputed the sums, determinant and responses of both sides. The inputs of one call are few (155), so most of the time went into the overhead of these operations and not into arithmetic.

## Fix

The charge model is unchanged. Its equations stay in `plate_steps`, `node_voltages`, `Side.response`, `Side.response_l` and `Side.charge_shift`, and the conversion takes every quantity from them.

- A side caches its totals, determinant and responses.
- `array.Converter` works out once for each array pair what the conversions need: the node voltages at the sampling instant (affine in the input, so taken from `node_voltages` at 0 and 1 V), the swing of X and L as each bit's plates switch, and the shift of X and L per unit of leakage current. All inputs of a call advance bit by bit together, with the P and N sides as two rows of one array, and the leakage is still taken at the present node voltages at every trial. `array.convert` builds a Converter and calls it.
- A Converter can hold several array pairs, one for each row of its inputs, so that several trim words are read in one call.
- `linearity.transitions` converts each distinct midpoint once, because the first steps of all codes share their midpoints. On short code lists (at most 256 codes for each pair) it converts in one call the three midpoints that the next two steps may visit, then walks down them. It picks the same intervals as one step at a time, with half the calls.
- The trim search is unchanged. When it asks for a word, the untried neighbours are read in the same call, since the search mostly asks for them next. A neighbour whose codes are missing raises its error only when the search asks for it.
- A draw's boundary error at the corner is read from its 1023 levels instead of a second bisection.

The random draws keep their order, so the seed gives the same arrays as before.

## Figures

Every printed figure is unchanged. Per draw, the new code was compared with the previous revision on the parameters that the fast_hot and typ runs saved (model_parameters.json), with all 200 draws and seed 20261223. The two revisions were also compared on the test parameters (`draws.default_parameters()`, and the leaky parameters with a load table and their own trim conditions from tests/test_plots.py), 20 draws each with the same seed.

| Parameters | Largest DNL or INL change | SNDR and sine codes | Trim words | Boundary errors |
|---|---|---|---|---|
| fast_hot, 200 draws | 1.2e-9 LSB | identical | identical (16 to 17) | identical |
| typ, 200 draws | 1.2e-9 LSB | identical | identical (16) | identical |
| default parameters, 20 draws | 1.2e-9 LSB | identical | identical | identical |
| leaky parameters, 20 draws | 0 | identical | identical | identical |

A change of 1.2e-9 LSB is one step of the 40-step bisection (2.4 V / 2^40). It comes from the order of the floating-point additions in the node voltages, which can move a midpoint that lies within about 1e-16 V of a comparator threshold to its other side. The figures printed by the testbench, all at the corner and from the model:

| Corner | dnl_lsb | inl_lsb | sndr_db | Trim words | Before | After |
|---|---|---|---|---|---|---|
| fast_hot | 0.4902 | 0.3019 | 58.85 | 16 to 17 | model_fh_before | model_fh_after |
| typ | 0.5140 | 0.2844 | 59.60 | 16 | the previous revision's draws on the saved parameters | model_typ_after |

The command logs of the two fast_hot runs agree line by line apart from the CPU times. The model codes of the convert testbench (`model_codes`) are unchanged for words 15, 16 and 17 at fast_hot and typ, as is the word that the production trim picks on the model (16).

## CPU time

User and system time of the whole `signoff sim` run by `/usr/bin/time -v`, ngspice included:

| Corner | Command | Before | After |
|---|---|---|---|
| fast_hot | `signoff sim signoff/sar10.toml model --corner fast_hot --out build/signoff/model_fh_before` and `--out build/signoff/model_fh_after` | 144.0 s | 32.1 s |
| typ | `signoff sim signoff/sar10.toml model --corner typ --out build/signoff/model_typ_after` | not run | 26.6 s |
| fast_hot, repeated on the committed revision | `signoff sim signoff/sar10.toml model --corner fast_hot --out build/signoff/model_fh_final` | | 41.4 s |

The repeated fast_hot run printed the same log and figures and ran while the machine was busier, which shows how much the CPU time moves with the load. The 200 draws alone, rebuilt with `draws.each_draw` from the saved parameters and timed by getrusage, take 15.5 s at fast_hot and 13.0 s at typ. With the previous revision they took 144.1 s and 130.5 s, on a busier machine than the testbench run before the change. fast_hot reads the array twice, at the corner and at the trim conditions, so its ngspice share is the larger.

The draws still take about half of a run, so the run stays above 20 CPU-seconds at fast_hot. Most of their time is the 1023-code bisection at the corner and the trim reads, 40 steps of 10 bits for every code, with the leakage interpolated at every bit. Running several draws in lockstep would save part of the remaining per-call overhead. Fewer bisection steps, or a direct solution for each code's threshold, would save more but would move the levels by up to one bisection step, so neither is used.
