* cdac wire loads between the drawn core, the comparator and the top-plate switches
.subckt cdac_wires XP XN LP LN VSS
XWXP XP VSS cparasitic c=25f $ core edge to the comparator and the top-plate switch, about 0.25 mm of TopMetal2 at 0.1 fF/um
XWXN XN VSS cparasitic c=25f $ same as XP
XWLP LP VSS cparasitic c=10f $ core edge to the top-plate switch, about 0.1 mm of TopMetal2
XWLN LN VSS cparasitic c=10f $ same as LP
.ends cdac_wires
