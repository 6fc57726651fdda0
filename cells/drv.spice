* plate driver
.subckt drv D BP VREF VDD VSS
XMP BP D VREF VREF sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 7.7 kOhm at 0.9 V: ron_pmos slow_cold L=0.13u, 3.8 kOhm um
XMN BP D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 5.8 kOhm at 0 V: ron_nmos slow_cold L=0.13u, 0.86 kOhm um
.ends drv
