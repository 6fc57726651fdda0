* StrongARM comparator
.subckt comp INP INN CLK EN OUT VDD VSS

* clock gate
XMgN1 clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ light load: inverter_delay typ wn=0.5u, 38 ps into 5 fF
XMgP1 clkb CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same table point
XMgN2 rst clkb gate1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ NAND into about 10 fF: inverter_delay slow_cold wn=0.5u, 130 ps into 20 fF
XMgN3 gate1 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same table point
XMgP2 rst clkb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same table point
XMgP3 rst EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same table point

* The tail is long and narrow, so it limits the current instead of acting as a switch.
* This keeps the input pair near weak inversion at fast_hot, where noise is worst.
XMtail tail rst VDD VDD sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3.7 uA at typ: gmid_pmos typ L=2.0, 12.3 uA/um at Vsg 1.12 V

* input pair
XMinp dp INP tail tail sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ gm/ID 18 at 0.5 uA/um, Vsg 0.41 V: gmid_pmos typ L=0.5
XMinn dn INN tail tail sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same table point

* Load each integration node with a MIM capacitor. The input-referred noise falls
* with the charge integrated before the cross-coupled pair turns on, not with the current.
XCdp dp VSS cap_cmim w=3.6u l=3.6u
XCdn dn VSS cap_cmim w=3.6u l=3.6u

* regenerative latch
XMlp lp ln dp VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ regeneration into about 5 fF: inverter_delay typ wn=1.0u, 29 ps
XMln ln lp dn VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same table point
XMkp lp ln VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter_delay typ wn=0.5u, 38 ps into 5 fF
XMkn ln lp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same table point

* reset switches
XMrdp dp rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 3 kOhm: ron_nmos slow_cold L=0.13u, 0.86 kOhm um
XMrdn dn rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same table point
XMrlp lp rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same table point
XMrln ln rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same table point

* NOR set-reset latch, holds through reset
XMsN1 OUT lp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ light load: inverter_delay typ wn=0.5u, 38 ps into 5 fF
XMsN2 OUT outb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same table point
XMsP1 set1 lp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same table point
XMsP2 OUT outb set1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same table point
XMsN3 outb ln VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same table point
XMsN4 outb OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same table point
XMsP3 reset1 ln VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same table point
XMsP4 outb OUT reset1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same table point


* Clear OUT while the comparator is disabled. Without it the set-reset latch has
* two stable states at the operating point, and the operating point of the whole
* converter then flips it between the analog and event-driven passes.
XMeN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static inverter, light load: inverter_delay typ wn=0.5u, 38 ps into 5 fF
XMeP enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same table point
XMsN5 OUT enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ overcomes the two series 0.6 um PMOS of the OUT pull-up at slow_cold

.ends comp
