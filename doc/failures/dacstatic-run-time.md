# Static DAC testbench over its share of the sign-off time

## What failed

The whole sign-off (`signoff run` on signoff/cdac.toml and signoff/sar10.toml) must take at most 120 CPU-minutes. In a full run it took about 300, and the static DAC testbench alone took 151 of them: 33 runs of about 4.6 CPU-minutes each, a nominal run and 10 mismatch draws at each corner. Every run read all 32 trim words at the corner, although a draw is judged only on boundary_untrimmed and boundary_trimmed, and trim_range and trim_step are judged on the nominal run alone.

## Fix

The nominal run is unchanged. A mismatch draw (SIGNOFF_SEED set) reads only what its two rows need:

| Run | First ngspice session | Second ngspice session |
|---|---|---|
| nominal, every corner | the search words at 1.2 V and 27 C, then every word at the corner | none |
| draw at slow_cold and fast_hot | the search words at 1.2 V and 27 C (22 slots) | word 0 at codes 0, 31 and 992 at 1.2 V and 27 C, then at the corner the held word, word 16 at codes 0, 31, 992 and 512, word 30 at code 992 and the MSB bit codes (12 slots, or 15 when the held word is not 16) |
| draw at typ | the search words, word 30 at code 992 and the MSB bit codes (27 slots) | only when the held word is not a search word: word 0 and the held word (6 slots) |

The held word is read at the corner and never taken from the bit model. A draw prints boundary_untrimmed_lsb, boundary_trimmed_lsb, trim_word and worst_single_step_lsb, and its log says that it is a draw and gives its seed.

Both sessions include the same header and netlist and differ only in their stimulus sources, so ngspice should draw the same devices in both. The testbench checks this. The second session starts with the first block of the search, from time zero at 1.2 V and 27 C, and the draw fails unless X reads within 1 uV of the first session there. In every draw run so far the two agreed to the printed resolution (0.1 uV), while two draws read about 200 uV apart there.

## Order of the readings

At slow_cold a reading keeps a little of the code before it, because the top-plate switches reset X slowly there (see the note on code 0 at slow_cold). The first version of the second session read word 16 right after word 0 at code 31, and the MSB bit codes right after code 512. In draw 2 at slow_cold this moved code 0 of word 16 by 46 uV and code 32 by 171 uV against the full sweep, boundary_untrimmed from 0.0557 to 0.0282 LSB and worst_single_step from 0.2740 to 0.1325 LSB.

The second session therefore follows the order of the full sweep. Each word starts after code 992 of another word, and the MSB bit codes follow code 992 of word 30. The readings of draw 1 then agree with the full sweep within 0.7 uV, and those of draw 2 within 6 uV (code 0 of word 16). The rest comes from the time of the reading. The second session reads 9 to 45 us after time zero instead of 54 to 300 us, while VCM is still settling, and X's common mode is 0.7 to 1.1 mV lower there. A trial session for draw 2 that also read word 31 at code 992 right before word 16, exactly as the full sweep does, left 4.6 uV on code 0.

## Figures

Extracted array, the other blocks as schematics. Before is the previous revision of the testbench, after is this one. Every figure of the nominal runs and of the draws at typ is unchanged to the last printed digit.

| Run | boundary_untrimmed_lsb before | after | worst_single_step_lsb before | after | trim_word |
|---|---|---|---|---|---|
| slow_cold nominal | 0.0333 | 0.0333 | 0.1193 | 0.1193 | 16, 16 |
| slow_cold draw 1 | 0.0101 | 0.0097 | 0.2396 | 0.2374 | 16, 16 |
| slow_cold draw 2 | 0.0557 | 0.0521 | 0.2740 | 0.2574 | 16, 16 |
| typ nominal | 0.0010 | 0.0010 | 0.0838 | 0.0838 | 16, 16 |
| typ draw 1 | 0.0244 | 0.0244 | 0.2063 | 0.2063 | 16, 16 |
| typ draw 2 | 0.0039 | 0.0039 | 0.1589 | 0.1589 | 16, 16 |

boundary_trimmed_lsb equals boundary_untrimmed_lsb in every run, because every run held word 16. The nominal runs print the same trim_range_lsb and trim_step_lsb as before (3.7083 and 0.2618 at slow_cold, 3.6918 and 0.2600 at typ). The draws no longer print them. Before, they were 3.6952 and 0.2658 (slow_cold draw 1), 3.7249 and 0.3827 (slow_cold draw 2), 3.6784 and 0.2619 (typ draw 1) and 3.6902 and 0.2581 (typ draw 2).

The differences at slow_cold come from the time of the reading, as described above. At typ a draw's readings of word 16 come from the search sweep, at the same slots as before.

## CPU time

| Corner | Run | ngspice before | ngspice after |
|---|---|---|---|
| slow_cold | nominal | 115.3 s | 106.3 s |
| slow_cold | draw 1 | 123.5 s | 33.4 s (20.4 + 13.0) |
| slow_cold | draw 2 | 124.2 s | 34.2 s (21.5 + 12.7) |
| slow_cold | whole command, user + system | 366.0 s | 176.4 s |
| typ | nominal | 101.1 s | 97.5 s |
| typ | draw 1 | 106.0 s | 25.8 s |
| typ | draw 2 | 111.2 s | 25.6 s |
| typ | whole command, user + system | 320.7 s | 151.6 s |
| fast_hot | nominal | | 120.9 s |
| fast_hot | draws 1 and 2 | | 46.5 s and 45.0 s |
| fast_hot | whole command, user + system | | 215.4 s |

The nominal deck did not change, so its difference shows the spread that the machine's load gives. From these runs, the 33 runs of a full sign-off take about 23 CPU-minutes of ngspice instead of about 65. Scaled to the load of the full run, where a run took 4.6 CPU-minutes instead of about 2, that is about 53 CPU-minutes instead of 151. Both are estimates from the runs above, with the former runs at fast_hot taken as long as those at slow_cold, and not from a full run.

## Word 3 at slow_cold

In the full sweep word 3 is the only word that starts right after code 512. At slow_cold its code 0 keeps part of code 512. In the nominal run word 3 reads 0.012 LSB below the bit model of the corner sweep, which is the dip that makes the step from word 2 to 3 the largest there (see the note on the trim step margin). In draw 2 of the former testbench it read 0.121 LSB below, which gave that draw a trim step of 0.3827 LSB between words 2 and 3. Code 992 of word 30, read after code 512 in the second session of the same draw, moved by 232 uV. The full sweep was left as it is, because reordering it would move the nominal trim step at slow_cold. That the top-plate switches of a draw at slow_cold leave this much of code 512 after a whole track cycle has not been checked in the converter.

## The core's testbench

The core's array testbench (signoff/cdac.toml) now draws 10 samples at each corner and has no row without samples, so it makes 30 runs and no nominal run. One draw took 1.5 CPU-seconds of ngspice (`ngspice -b array.sp` in the folder of typ draw 1), and `signoff sim signoff/cdac.toml array --corner typ --samples 2` took 5.0 CPU-seconds in all, extraction included. The 30 draws therefore take under one CPU-minute, and the testbench was not changed.

## Run

```
/usr/bin/time -v signoff sim signoff/sar10.toml dacstatic --corner slow_cold --samples 2 -j 2 --out build/signoff/after_slow_cold
```

The same command with `--corner typ` and `--corner fast_hot` gave the other rows, and on the previous revision (commit 66a88b0) the figures before. The ngspice figures are the testbench's own rusage lines, and the whole command's figure is the user and system time of /usr/bin/time.
