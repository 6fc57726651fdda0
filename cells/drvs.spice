* sampling plate driver
.subckt drvs D TRK VB BP VREF VDD VSS

* output inverter with split gates
XMP BP GP VREF VREF sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 7.7 kOhm at 0.9 V, tau 9 ns on 16 units: ron_pmos slow_cold L=0.13u, 3.8 kOhm um
XMN BP GN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 5.8 kOhm at 0 V: ron_nmos slow_cold L=0.13u, 0.86 kOhm um

* sampling switch
XMTN VB ON BP VSS sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ with XMTP under 6 kOhm over 0 to 0.9 V: ron_nmos slow_cold L=0.5u, 9.9 kOhm um at 0.5 V
XMTP VB ONB BP VDD sg13_lv_pmos w=6u l=0.18u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 7.3 kOhm at 0.6 V: ron_pmos slow_cold L=0.18u, 44 kOhm um

* Take each enable only after the other one is seen low, so the inverter and the switch never conduct together.
XMEN1 EN TRK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR, light load: inverter_delay slow_cold wn=0.5u, 55 ps into 5 fF
XMEN2 EN OND VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same table point
XMEP1 EN1 TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMEP2 EN OND EN1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMON1 ON TRKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR into the switch gate, 20 fF: inverter_delay slow_cold wn=0.5u, 130 ps
XMON2 ON END VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same table point
XMOP1 ON1 TRKB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMOP2 ON END ON1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point

* enable delays
XMDN1 END ENB VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long channel adds about 0.3 ns of break-before-make margin
XMDP1 END ENB VDD VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same
XMDN2 OND ONB VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same
XMDP2 OND ONB VDD VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same

* inverters
XMIN1 TRKB TRK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter_delay slow_cold wn=0.5u, 55 ps into 5 fF
XMIP1 TRKB TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMIN2 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same table point
XMIP2 ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMIN3 ONB ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ into the switch gate, 20 fF: inverter_delay slow_cold wn=0.5u, 130 ps
XMIP3 ONB ON VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMIN4 DB D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter_delay slow_cold wn=0.5u, 55 ps into 5 fF
XMIP4 DB D VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point

* gate drive, GP = D or not EN, GN = D and EN
XMGPN1 GP DB GP1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NAND into 1 fF: inverter_delay slow_cold wn=0.5u, 55 ps into 5 fF
XMGPN2 GP1 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same table point
XMGPP1 GP DB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMGPP2 GP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMGNN1 GN DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR into 1 fF: same table point
XMGNN2 GN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same table point
XMGNP1 GN1 DB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMGNP2 GN ENB GN1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
.ends drvs
