* cdac
.subckt cdac XP XN LP LN BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VCM VSS

* Hold the bank n-wells at VDD from whichever trim rail is high, because cdac has no supply pin.
XMW0 NW TRIMB0 TRIM0 NW sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static well tie, no current: minimum width
XMW1 NW TRIM0 TRIMB0 NW sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static well tie, no current: minimum width

* MSB sub-array and sampling unit, P side
XCP5_0 XP BP5 cap_cmim w=9u l=9u $ 123 fF unit: Pelgrom bound, 1 %/sqrt(81 um2) gives 0.11 %, worst DNL of 200 trimmed draws near 0.55 LSB
XCP6_0 XP BP6 cap_cmim w=9u l=9u
XCP6_1 XP BP6 cap_cmim w=9u l=9u
XCP7_0 XP BP7 cap_cmim w=9u l=9u
XCP7_1 XP BP7 cap_cmim w=9u l=9u
XCP7_2 XP BP7 cap_cmim w=9u l=9u
XCP7_3 XP BP7 cap_cmim w=9u l=9u
XCP8_0 XP BP8 cap_cmim w=9u l=9u
XCP8_1 XP BP8 cap_cmim w=9u l=9u
XCP8_2 XP BP8 cap_cmim w=9u l=9u
XCP8_3 XP BP8 cap_cmim w=9u l=9u
XCP8_4 XP BP8 cap_cmim w=9u l=9u
XCP8_5 XP BP8 cap_cmim w=9u l=9u
XCP8_6 XP BP8 cap_cmim w=9u l=9u
XCP8_7 XP BP8 cap_cmim w=9u l=9u
XCP9_0 XP BP9 cap_cmim w=9u l=9u
XCP9_1 XP BP9 cap_cmim w=9u l=9u
XCP9_2 XP BP9 cap_cmim w=9u l=9u
XCP9_3 XP BP9 cap_cmim w=9u l=9u
XCP9_4 XP BP9 cap_cmim w=9u l=9u
XCP9_5 XP BP9 cap_cmim w=9u l=9u
XCP9_6 XP BP9 cap_cmim w=9u l=9u
XCP9_7 XP BP9 cap_cmim w=9u l=9u
XCP9_8 XP BP9 cap_cmim w=9u l=9u
XCP9_9 XP BP9 cap_cmim w=9u l=9u
XCP9_10 XP BP9 cap_cmim w=9u l=9u
XCP9_11 XP BP9 cap_cmim w=9u l=9u
XCP9_12 XP BP9 cap_cmim w=9u l=9u
XCP9_13 XP BP9 cap_cmim w=9u l=9u
XCP9_14 XP BP9 cap_cmim w=9u l=9u
XCP9_15 XP BP9 cap_cmim w=9u l=9u
XCP10_0 XP BP10 cap_cmim w=9u l=9u

* LSB sub-array and termination, P side
XCP0_0 LP BP0 cap_cmim w=9u l=9u
XCP1_0 LP BP1 cap_cmim w=9u l=9u
XCP1_1 LP BP1 cap_cmim w=9u l=9u
XCP2_0 LP BP2 cap_cmim w=9u l=9u
XCP2_1 LP BP2 cap_cmim w=9u l=9u
XCP2_2 LP BP2 cap_cmim w=9u l=9u
XCP2_3 LP BP2 cap_cmim w=9u l=9u
XCP3_0 LP BP3 cap_cmim w=9u l=9u
XCP3_1 LP BP3 cap_cmim w=9u l=9u
XCP3_2 LP BP3 cap_cmim w=9u l=9u
XCP3_3 LP BP3 cap_cmim w=9u l=9u
XCP3_4 LP BP3 cap_cmim w=9u l=9u
XCP3_5 LP BP3 cap_cmim w=9u l=9u
XCP3_6 LP BP3 cap_cmim w=9u l=9u
XCP3_7 LP BP3 cap_cmim w=9u l=9u
XCP4_0 LP BP4 cap_cmim w=9u l=9u
XCP4_1 LP BP4 cap_cmim w=9u l=9u
XCP4_2 LP BP4 cap_cmim w=9u l=9u
XCP4_3 LP BP4 cap_cmim w=9u l=9u
XCP4_4 LP BP4 cap_cmim w=9u l=9u
XCP4_5 LP BP4 cap_cmim w=9u l=9u
XCP4_6 LP BP4 cap_cmim w=9u l=9u
XCP4_7 LP BP4 cap_cmim w=9u l=9u
XCP4_8 LP BP4 cap_cmim w=9u l=9u
XCP4_9 LP BP4 cap_cmim w=9u l=9u
XCP4_10 LP BP4 cap_cmim w=9u l=9u
XCP4_11 LP BP4 cap_cmim w=9u l=9u
XCP4_12 LP BP4 cap_cmim w=9u l=9u
XCP4_13 LP BP4 cap_cmim w=9u l=9u
XCP4_14 LP BP4 cap_cmim w=9u l=9u
XCP4_15 LP BP4 cap_cmim w=9u l=9u
XCP11_0 LP BP11 cap_cmim w=9u l=9u

* range shunt and bridge, P side
XCSP_0 LP VSS cap_cmim w=9u l=9u $ termination, shunt and L parasitic make C_extra about 4.5 units, which sets the bank's mid-code
XCSP_1 LP VSS cap_cmim w=9u l=9u
XCSP_2 LP VSS cap_cmim w=9u l=6.7u $ cut to 6.7 um to centre word 16 on the extracted L parasitic in the whole converter
XCBP XP LP cap_cmim w=9u l=9u $ bridge unit, the bank adds C_extra / 31

* trim bank, P side
* Keep every bank switch at minimum size. The set gate's channel and junctions move onto L with
* its bit and take about 1/31 of their capacitance from the bridge, which made the step from
* word 15 to 16 0.36 LSB with 0.3 um switches. A 0.13 um channel also leaks less when off than a 0.5 um one.
XCTP0_00 XP TP0_0 cap_cmim w=1.57u l=1.57u $ 3.95 fF, three in series with the drawn inner-node parasitic make the 1.11 fF step; 1.6 um made the step from word 2 to 3 0.272 LSB at slow_cold
XCTP0_01 TP0_0 TP0_1 cap_cmim w=1.57u l=1.57u
XCTP0_02 TP0_1 TP0 cap_cmim w=1.57u l=1.57u
XMSP0N TP0 TRIM0 LP VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1.2 MOhm worst with the PMOS at 0.55 V, 15 ns on 12 fF: ron_nmos slow_cold L=0.13u, 0.44 MOhm um
XMSP0P TP0 TRIMB0 LP NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ ron_pmos slow_cold L=0.13u, 0.31 MOhm um at 0.55 V
XMCP0N TP0 TRIMB0 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 0.14 MOhm at VCM: ron_nmos slow_cold L=0.13u, 20 kOhm um at 0.45 V
XMCP0P TP0 TRIM0 VCM NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same size as the set gate
XCTP1_00 XP TP1_0 cap_cmim w=1.7u l=1.7u $ 4.6 fF, two in series with the inner-node parasitic weigh half of bit 2; 1.67 um gave 0.486 of it
XCTP1_01 TP1_0 TP1 cap_cmim w=1.7u l=1.7u
XMSP1N TP1 TRIM1 LP VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1.2 MOhm worst with the PMOS at 0.55 V, 15 ns on 12 fF: ron_nmos slow_cold L=0.13u, 0.44 MOhm um
XMSP1P TP1 TRIMB1 LP NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ ron_pmos slow_cold L=0.13u, 0.31 MOhm um at 0.55 V
XMCP1N TP1 TRIMB1 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 0.14 MOhm at VCM: ron_nmos slow_cold L=0.13u, 20 kOhm um at 0.45 V
XMCP1P TP1 TRIM1 VCM NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same size as the set gate
XCTP2_00 XP TP2 cap_cmim w=1.67u l=1.67u $ 4.45 fF, bank size: bit 2 alone, step = C_extra / (31 * 16) at 4.5 units
XMSP2N TP2 TRIM2 LP VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1.2 MOhm worst with the PMOS at 0.55 V, 15 ns on 12 fF: ron_nmos slow_cold L=0.13u, 0.44 MOhm um
XMSP2P TP2 TRIMB2 LP NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ ron_pmos slow_cold L=0.13u, 0.31 MOhm um at 0.55 V
XMCP2N TP2 TRIMB2 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 0.14 MOhm at VCM: ron_nmos slow_cold L=0.13u, 20 kOhm um at 0.45 V
XMCP2P TP2 TRIM2 VCM NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same size as the set gate
XCTP3_00 XP TP3 cap_cmim w=1.67u l=1.67u
XCTP3_10 XP TP3 cap_cmim w=1.67u l=1.67u
XMSP3N TP3 TRIM3 LP VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1.2 MOhm worst with the PMOS at 0.55 V, 15 ns on 12 fF: ron_nmos slow_cold L=0.13u, 0.44 MOhm um
XMSP3P TP3 TRIMB3 LP NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ ron_pmos slow_cold L=0.13u, 0.31 MOhm um at 0.55 V
XMCP3N TP3 TRIMB3 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 0.14 MOhm at VCM: ron_nmos slow_cold L=0.13u, 20 kOhm um at 0.45 V
XMCP3P TP3 TRIM3 VCM NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same size as the set gate
XCTP4_00 XP TP4 cap_cmim w=1.67u l=1.67u
XCTP4_10 XP TP4 cap_cmim w=1.67u l=1.67u
XCTP4_20 XP TP4 cap_cmim w=1.67u l=1.67u
XCTP4_30 XP TP4 cap_cmim w=1.67u l=1.67u
XMSP4N TP4 TRIM4 LP VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1.2 MOhm worst with the PMOS at 0.55 V, 15 ns on 12 fF: ron_nmos slow_cold L=0.13u, 0.44 MOhm um
XMSP4P TP4 TRIMB4 LP NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ ron_pmos slow_cold L=0.13u, 0.31 MOhm um at 0.55 V
XMCP4N TP4 TRIMB4 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 0.14 MOhm at VCM: ron_nmos slow_cold L=0.13u, 20 kOhm um at 0.45 V
XMCP4P TP4 TRIM4 VCM NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same size as the set gate

* MSB sub-array and sampling unit, N side
XCN5_0 XN BN5 cap_cmim w=9u l=9u
XCN6_0 XN BN6 cap_cmim w=9u l=9u
XCN6_1 XN BN6 cap_cmim w=9u l=9u
XCN7_0 XN BN7 cap_cmim w=9u l=9u
XCN7_1 XN BN7 cap_cmim w=9u l=9u
XCN7_2 XN BN7 cap_cmim w=9u l=9u
XCN7_3 XN BN7 cap_cmim w=9u l=9u
XCN8_0 XN BN8 cap_cmim w=9u l=9u
XCN8_1 XN BN8 cap_cmim w=9u l=9u
XCN8_2 XN BN8 cap_cmim w=9u l=9u
XCN8_3 XN BN8 cap_cmim w=9u l=9u
XCN8_4 XN BN8 cap_cmim w=9u l=9u
XCN8_5 XN BN8 cap_cmim w=9u l=9u
XCN8_6 XN BN8 cap_cmim w=9u l=9u
XCN8_7 XN BN8 cap_cmim w=9u l=9u
XCN9_0 XN BN9 cap_cmim w=9u l=9u
XCN9_1 XN BN9 cap_cmim w=9u l=9u
XCN9_2 XN BN9 cap_cmim w=9u l=9u
XCN9_3 XN BN9 cap_cmim w=9u l=9u
XCN9_4 XN BN9 cap_cmim w=9u l=9u
XCN9_5 XN BN9 cap_cmim w=9u l=9u
XCN9_6 XN BN9 cap_cmim w=9u l=9u
XCN9_7 XN BN9 cap_cmim w=9u l=9u
XCN9_8 XN BN9 cap_cmim w=9u l=9u
XCN9_9 XN BN9 cap_cmim w=9u l=9u
XCN9_10 XN BN9 cap_cmim w=9u l=9u
XCN9_11 XN BN9 cap_cmim w=9u l=9u
XCN9_12 XN BN9 cap_cmim w=9u l=9u
XCN9_13 XN BN9 cap_cmim w=9u l=9u
XCN9_14 XN BN9 cap_cmim w=9u l=9u
XCN9_15 XN BN9 cap_cmim w=9u l=9u
XCN10_0 XN BN10 cap_cmim w=9u l=9u

* LSB sub-array and termination, N side
XCN0_0 LN BN0 cap_cmim w=9u l=9u
XCN1_0 LN BN1 cap_cmim w=9u l=9u
XCN1_1 LN BN1 cap_cmim w=9u l=9u
XCN2_0 LN BN2 cap_cmim w=9u l=9u
XCN2_1 LN BN2 cap_cmim w=9u l=9u
XCN2_2 LN BN2 cap_cmim w=9u l=9u
XCN2_3 LN BN2 cap_cmim w=9u l=9u
XCN3_0 LN BN3 cap_cmim w=9u l=9u
XCN3_1 LN BN3 cap_cmim w=9u l=9u
XCN3_2 LN BN3 cap_cmim w=9u l=9u
XCN3_3 LN BN3 cap_cmim w=9u l=9u
XCN3_4 LN BN3 cap_cmim w=9u l=9u
XCN3_5 LN BN3 cap_cmim w=9u l=9u
XCN3_6 LN BN3 cap_cmim w=9u l=9u
XCN3_7 LN BN3 cap_cmim w=9u l=9u
XCN4_0 LN BN4 cap_cmim w=9u l=9u
XCN4_1 LN BN4 cap_cmim w=9u l=9u
XCN4_2 LN BN4 cap_cmim w=9u l=9u
XCN4_3 LN BN4 cap_cmim w=9u l=9u
XCN4_4 LN BN4 cap_cmim w=9u l=9u
XCN4_5 LN BN4 cap_cmim w=9u l=9u
XCN4_6 LN BN4 cap_cmim w=9u l=9u
XCN4_7 LN BN4 cap_cmim w=9u l=9u
XCN4_8 LN BN4 cap_cmim w=9u l=9u
XCN4_9 LN BN4 cap_cmim w=9u l=9u
XCN4_10 LN BN4 cap_cmim w=9u l=9u
XCN4_11 LN BN4 cap_cmim w=9u l=9u
XCN4_12 LN BN4 cap_cmim w=9u l=9u
XCN4_13 LN BN4 cap_cmim w=9u l=9u
XCN4_14 LN BN4 cap_cmim w=9u l=9u
XCN4_15 LN BN4 cap_cmim w=9u l=9u
XCN11_0 LN BN11 cap_cmim w=9u l=9u

* range shunt and bridge, N side
XCSN_0 LN VSS cap_cmim w=9u l=9u
XCSN_1 LN VSS cap_cmim w=9u l=9u
XCSN_2 LN VSS cap_cmim w=9u l=6.7u
XCBN XN LN cap_cmim w=9u l=9u

* trim bank, N side
XCTN0_00 XN TN0_0 cap_cmim w=1.57u l=1.57u
XCTN0_01 TN0_0 TN0_1 cap_cmim w=1.57u l=1.57u
XCTN0_02 TN0_1 TN0 cap_cmim w=1.57u l=1.57u
XMSN0N TN0 TRIM0 LN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1.2 MOhm worst with the PMOS at 0.55 V, 15 ns on 12 fF: ron_nmos slow_cold L=0.13u, 0.44 MOhm um
XMSN0P TN0 TRIMB0 LN NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ ron_pmos slow_cold L=0.13u, 0.31 MOhm um at 0.55 V
XMCN0N TN0 TRIMB0 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 0.14 MOhm at VCM: ron_nmos slow_cold L=0.13u, 20 kOhm um at 0.45 V
XMCN0P TN0 TRIM0 VCM NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same size as the set gate
XCTN1_00 XN TN1_0 cap_cmim w=1.7u l=1.7u
XCTN1_01 TN1_0 TN1 cap_cmim w=1.7u l=1.7u
XMSN1N TN1 TRIM1 LN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1.2 MOhm worst with the PMOS at 0.55 V, 15 ns on 12 fF: ron_nmos slow_cold L=0.13u, 0.44 MOhm um
XMSN1P TN1 TRIMB1 LN NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ ron_pmos slow_cold L=0.13u, 0.31 MOhm um at 0.55 V
XMCN1N TN1 TRIMB1 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 0.14 MOhm at VCM: ron_nmos slow_cold L=0.13u, 20 kOhm um at 0.45 V
XMCN1P TN1 TRIM1 VCM NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same size as the set gate
XCTN2_00 XN TN2 cap_cmim w=1.67u l=1.67u
XMSN2N TN2 TRIM2 LN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1.2 MOhm worst with the PMOS at 0.55 V, 15 ns on 12 fF: ron_nmos slow_cold L=0.13u, 0.44 MOhm um
XMSN2P TN2 TRIMB2 LN NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ ron_pmos slow_cold L=0.13u, 0.31 MOhm um at 0.55 V
XMCN2N TN2 TRIMB2 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 0.14 MOhm at VCM: ron_nmos slow_cold L=0.13u, 20 kOhm um at 0.45 V
XMCN2P TN2 TRIM2 VCM NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same size as the set gate
XCTN3_00 XN TN3 cap_cmim w=1.67u l=1.67u
XCTN3_10 XN TN3 cap_cmim w=1.67u l=1.67u
XMSN3N TN3 TRIM3 LN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1.2 MOhm worst with the PMOS at 0.55 V, 15 ns on 12 fF: ron_nmos slow_cold L=0.13u, 0.44 MOhm um
XMSN3P TN3 TRIMB3 LN NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ ron_pmos slow_cold L=0.13u, 0.31 MOhm um at 0.55 V
XMCN3N TN3 TRIMB3 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 0.14 MOhm at VCM: ron_nmos slow_cold L=0.13u, 20 kOhm um at 0.45 V
XMCN3P TN3 TRIM3 VCM NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same size as the set gate
XCTN4_00 XN TN4 cap_cmim w=1.67u l=1.67u
XCTN4_10 XN TN4 cap_cmim w=1.67u l=1.67u
XCTN4_20 XN TN4 cap_cmim w=1.67u l=1.67u
XCTN4_30 XN TN4 cap_cmim w=1.67u l=1.67u
XMSN4N TN4 TRIM4 LN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1.2 MOhm worst with the PMOS at 0.55 V, 15 ns on 12 fF: ron_nmos slow_cold L=0.13u, 0.44 MOhm um
XMSN4P TN4 TRIMB4 LN NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ ron_pmos slow_cold L=0.13u, 0.31 MOhm um at 0.55 V
XMCN4N TN4 TRIMB4 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 0.14 MOhm at VCM: ron_nmos slow_cold L=0.13u, 20 kOhm um at 0.45 V
XMCN4P TN4 TRIM4 VCM NW sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same size as the set gate

.ends cdac
