* cdac wire loads
.subckt cdac_wires XP XN LP LN VSS
XWXP XP VSS cparasitic c=80f $ top-plate trunk to 34 plates, the bank and the comparator, about 0.9 mm of Metal4 at 0.09 fF/um
XWXN XN VSS cparasitic c=80f $ same as XP
XWLP LP VSS cparasitic c=68f $ top-plate trunk to 36 plates and the bank switches, about 0.75 mm of Metal4 at 0.09 fF/um
XWLN LN VSS cparasitic c=68f $ same as LP
.ends cdac_wires
