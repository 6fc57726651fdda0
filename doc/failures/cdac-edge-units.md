# Edge units of the drawn array couple less to their own bottom plates

## What failed

The first extraction of the drawn core, with 3 um between MIM edges and TopMetal1 stubs that ended at the edge of each unit's Metal5, gave a wiring capacitance from the top plate to its own bottom plate of 1.271 fF a unit for bits 5 to 7, but 1.206 fF for bits 8 and 9. The difference is 5e-4 of a 123 fF unit, and it is systematic, so it adds to the weight errors that DNL is judged on.

## Cause

Bits 5 to 7 sit in the middle of the MSB sub-array and have a neighbour on the same top net on every side, so a TopMetal1 jumper crosses the Metal5 edge on all four sides. Most units of bits 8 and 9 lie next to the dummy ring or the bridge row, where the stub stopped at the Metal5 edge and left out the edge's fringe to TopMetal1 (36 aF per um of edge in the kit's extraction rules).

## Fix

The gap between MIM edges is now 4 um, and every stub, on every unit, reaches 0.5 um past the edge of its own Metal5, so each edge lies under TopMetal1 whether or not the side has a jumper. Stubs of different nets still face each other 1.8 um apart. The extraction then gives 1.262 fF a unit for bits 5 to 7 and 1.216 to 1.217 fF for bits 8 and 9. The rest of the difference comes from the dummy neighbours, whose grounded top plates take part of the edge field. A rough sum over the pattern puts its effect on the step from code 511 to 512 near 0.05 LSB. It was not removed, because that would need dummies with their plates on X or L around each sub-array.

## Run

`signoff extract signoff/cdac.toml`, capacitors between XP and BP5 to BP9 in build/extracted/cdac.spice, before and after the change.
