# Offset of the first comparator layout

## What failed

With the first drawing of the comparator extracted, every input of the convert testbench at typ came out 5 LSB low (20 as 15, 1003 as 998), and the offset testbench without mismatch read -7.26 mV, against -0.06 mV on the schematic. DRC and LVS passed.

## Cause

The Metal3 channels packed each net onto the lowest free track, so the nets of a mirrored pair got different tracks, lengths and neighbours. In the extraction RST coupled 2.80 fF onto LP and 1.29 fF onto LN, LP carried 8.73 fF against 8.22 fF on LN, and INP coupled 0.82 fF onto DP against 0.42 fF from INN onto DN. The devices themselves were symmetric. With every coupling capacitor removed from the extracted netlist the offset fell to -0.04 mV, and with only those of LP and LN removed to -1.20 mV, so the latch nodes carried most of it.

## Fix

Each channel now has a fixed list of tracks. RST runs on two tracks, one either side of LP and LN, the tail and RST spans are symmetric about the centre line, each net of a pair runs over its partner's mirrored stubs, and the lower row of the input pair crosses over at the centre line with mirrored jumpers. The mirrored nets then agree within 1 % in total capacitance, and INP and INN within 2.3 %.

| Figure, offset testbench without mismatch | typ | slow_cold | fast_hot |
|---|---|---|---|
| first layout | -7.26 mV | | |
| mirrored routing | -0.165 mV | -0.103 mV | -0.212 mV |

## Runs

`signoff sim signoff/sar10.toml offset --corner typ --samples 0`, and the same at slow_cold and fast_hot. The variants without coupling capacitors came from copies of the offset deck of the first layout, with lines of the extracted netlist removed, run alone in ngspice. The convert codes came from `signoff sim signoff/sar10.toml convert --corner typ`.
