* top-plate switches
.subckt topsw XP XN LP LN VCM TRK_TOP VDD VSS

* gate drive
XMbN on_b TRK_TOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; light load, tables/inverter_delay.csv wn=0.5
XMbP on_b TRK_TOP VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoN on on_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMoP on on_b VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Keep the channels at minimum length and narrow. The kit's lv NMOS has a strong
* reverse short-channel effect, so 0.13 um gives 2.5 times less off-current per
* unit of on-conductance than 0.5 um (0.40 against 3.1 nA/um at ff, 85 C, Vds 0.42 V).
XMxpN XP on VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; 20 kOhm at 0.45 V, tables/ron_nmos.csv slow_cold L=0.13, settles 3.8 pF of X in the track cycle
XMxpP XP on_b VCM VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; pulls a node left above 0.7 V, tables/ron_pmos.csv slow_cold
XMxnN XN on VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMxnP XN on_b VCM VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlpN LP on VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlpP LP on_b VCM VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlnN LN on VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMlnP LN on_b VCM VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends topsw
