* sampling plate driver
.subckt drvs D EN ENB ON ONB VB BP VREF VDD VSS

* output inverter with split gates
XMP BP GP VREF VREF sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 7.7 kOhm at 0.9 V, tau 9 ns on 16 units: ron_pmos slow_cold L=0.13u, 3.8 kOhm um
XMN BP GN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 5.8 kOhm at 0 V: ron_nmos slow_cold L=0.13u, 0.86 kOhm um

* sampling switch
XMTN VB ON BP VSS sg13_lv_nmos w=4.5u l=0.5u ad=1.53p as=1.53p pd=9.68u ps=9.68u $ 1.5 times the width for the 9 x 9 um unit, with XMTP under 3.5 kOhm over 0 to 0.9 V: ron_nmos slow_cold L=0.5u, 45 kOhm um at 0.6 V
XMTP VB ONB BP VDD sg13_lv_pmos w=9u l=0.18u ad=3.06p as=3.06p pd=18.68u ps=18.68u $ 1.5 times the width for the 9 x 9 um unit, 4.8 kOhm at 0.6 V: ron_pmos slow_cold L=0.18u, 44 kOhm um

* data inverse
XMIN DB D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter_delay slow_cold wn=0.5u, 55 ps into 5 fF
XMIP DB D VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point

* Gate the data with the shared enables, GP = D or not EN and GN = D and EN. The predriver
* raises EN only once ONB is seen high, and closes the switch only once ENB is seen high.
XMGPN1 GP DB GP1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NAND into 1 fF: inverter_delay slow_cold wn=0.5u, 55 ps into 5 fF
XMGPN2 GP1 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same table point
XMGPP1 GP DB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMGPP2 GP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMGNN1 GN DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR into 1 fF: same table point
XMGNN2 GN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same table point
XMGNP1 GN1 DB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMGNP2 GN ENB GN1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
.ends drvs
