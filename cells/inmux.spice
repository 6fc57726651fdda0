* input multiplexer
.subckt inmux INP INN TP TN VBP VBN MSEL TRK VDD VSS

* channel enables
XMselN mselb MSEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; logic only, tables/inverter_delay.csv wn=0.5
XMselP mselb MSEL VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsnA sense_b TRK sense_mid VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; series pair at twice the inverter width
XMsnB sense_mid mselb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMspA sense_b TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMspB sense_b mselb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtnA temp_b TRK temp_mid VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtnB temp_mid MSEL VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtpA temp_b TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtpB temp_b MSEL VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* gate drivers
XMseN sense sense_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u     ; 53 fF of switch gates in under 0.3 ns, tables/inverter_delay.csv wn=1 slow_cold
XMseP sense sense_b VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMteN temp temp_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMteP temp temp_b VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* sense channel gates
XMinpN INP sense VBP VSS sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u   ; 4.8 kOhm worst (0.55 V) with the PMOS, tables/ron_*.csv slow_cold L=0.13, for 4.1 pF of X
XMinpP INP sense_b VBP VDD sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u   ; 80 Ohm at 0.9 V, the NMOS is off there
XMinnN INN sense VBN VSS sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMinnP INN sense_b VBN VDD sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u

* temperature channel gates
XMtpN TP temp VBP VSS sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMtpP TP temp_b VBP VDD sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
XMtnN TN temp VBN VSS sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
XMtnP TN temp_b VBN VDD sg13_lv_pmos w=48u l=0.13u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u

.ends inmux
