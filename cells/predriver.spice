* sampling slice predriver
.subckt predriver TRK EN ENB ON ONB VDD VSS

* track inverse
XMTN TRKB TRK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ into one NOR input: inverter_delay slow_cold wn=0.5u, 55 ps into 5 fF
XMTP TRKB TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point

* Raise EN only after ONB is seen high, so no plate inverter drives while its switch is on.
XMEN1 EN TRK VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NOR into 12 NAND inputs at 2 fF, the ENB inverter and 30 fF of wire, 60 fF: inverter_delay slow_cold wn=1u, 149 ps into 50 fF
XMEN2 EN OND VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMEP1 EN1 TRK VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ series pair, so EN rises at about half that rate, which only delays the plate drive
XMEP2 EN OND EN1 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same
XMBN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ into 12 NOR inputs at 2 fF, the delay and 30 fF of wire, 60 fF: inverter_delay slow_cold wn=1u, 149 ps into 50 fF
XMBP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same table point

* Close the switches only after ENB is seen high, so every plate inverter floats first.
XMON1 ONX TRKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR into the first buffer, under 10 fF: inverter_delay slow_cold wn=0.5u, 55 ps into 5 fF
XMON2 ONX END VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same table point
XMOP1 ONX1 TRKB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMOP2 ONX END ONX1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point

* switch gate buffers
XMXN ONI ONX VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ into the ON inverter, 25 fF: inverter_delay slow_cold wn=1u, 77 ps into 20 fF
XMXP ONI ONX VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same table point
XMSN ON ONI VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ into 12 NMOS switch gates at 28 fF, the ONB inverter and 30 fF of wire, 380 fF: inverter_delay slow_cold wn=2u, 260 ps into 200 fF, at twice the width
XMSP ON ONI VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ same table point
XMRN ONB ON VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ into 12 PMOS switch gates at 12.5 fF and 30 fF of wire, 180 fF: inverter_delay slow_cold wn=2u, 260 ps into 200 fF
XMRP ONB ON VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same table point

* enable delays
XMDN1 END ENB VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long channel adds about 0.3 ns of break-before-make margin
XMDP1 END ENB VDD VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same
XMDN2 OND ONB VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same
XMDP2 OND ONB VDD VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same

* bus wires
XWEN EN VSS cparasitic c=30f $ 0.3 mm of Metal2 past the twelve slices, 0.1 fF/um with side coupling against 0.07 to the substrate in the kit's Magic rules
XWENB ENB VSS cparasitic c=30f $ same
XWON ON VSS cparasitic c=30f $ same
XWONB ONB VSS cparasitic c=30f $ same
.ends predriver
