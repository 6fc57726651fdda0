sar10 track settling
.include ../cells/inmux.spice
.include ../cells/drvs.spice
.include ../cells/predriver.spice
.include ../cells/drv.spice
.include ../cells/cdac.spice
.include ../cells/cdac_wires.spice
.include ../cells/trimbuf.spice
.include ../cells/topsw.spice
.include ../cells/vcmgen.spice
.include ../cells/comp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* front end from the pins to the top plates
.subckt front INP INN TRK TRK_TOP PW0 PW1 PW2 PW3 PW4 PW5 PW6 PW7 PW8 PW9 NW0 NW1 NW2 NW3 NW4 NW5 NW6 NW7 NW8 NW9 VREF VDD VSS
Xmux INP INN INP INN VBP VBN VSS TRK VDD VSS inmux
Xtrk trk_b TRK VDD VSS sg13g2_inv_4
Xtrk2 trk trk_b VDD VSS sg13g2_inv_4
Xtop_b top_b TRK_TOP VDD VSS sg13g2_inv_1
Xtop2 top top_b VDD VSS sg13g2_inv_1
XPinv0 pd0 PW0 VDD VSS sg13g2_inv_1
XPinv1 pd1 PW1 VDD VSS sg13g2_inv_1
XPinv2 pd2 PW2 VDD VSS sg13g2_inv_1
XPinv3 pd3 PW3 VDD VSS sg13g2_inv_1
XPinv4 pd4 PW4 VDD VSS sg13g2_inv_1
XPinv5 pd5 PW5 VDD VSS sg13g2_inv_1
XPinv6 pd6 PW6 VDD VSS sg13g2_inv_1
XPinv7 pd7 PW7 VDD VSS sg13g2_inv_1
XPinv8 pd8 PW8 VDD VSS sg13g2_inv_1
XPinv9 pd9 PW9 VDD VSS sg13g2_inv_1
XdrvP0 pd0 BP0 VREF VDD VSS drv
XdrvP1 pd1 BP1 VREF VDD VSS drv
XdrvP2 pd2 BP2 VREF VDD VSS drv
XdrvP3 pd3 BP3 VREF VDD VSS drv
XdrvP4 pd4 BP4 VREF VDD VSS drv
Xpre trk slice_en slice_enb slice_on slice_onb VDD VSS predriver
XdrvsP5 pd5 slice_en slice_enb slice_on slice_onb VBP BP5 VREF VDD VSS drvs
XdrvsP6 pd6 slice_en slice_enb slice_on slice_onb VBP BP6 VREF VDD VSS drvs
XdrvsP7 pd7 slice_en slice_enb slice_on slice_onb VBP BP7 VREF VDD VSS drvs
XdrvsP8 pd8 slice_en slice_enb slice_on slice_onb VBP BP8 VREF VDD VSS drvs
XdrvsP9 pd9 slice_en slice_enb slice_on slice_onb VBP BP9 VREF VDD VSS drvs
XdrvsP10 VDD slice_en slice_enb slice_on slice_onb VBP BP10 VREF VDD VSS drvs
XNinv0 nd0 NW0 VDD VSS sg13g2_inv_1
XNinv1 nd1 NW1 VDD VSS sg13g2_inv_1
XNinv2 nd2 NW2 VDD VSS sg13g2_inv_1
XNinv3 nd3 NW3 VDD VSS sg13g2_inv_1
XNinv4 nd4 NW4 VDD VSS sg13g2_inv_1
XNinv5 nd5 NW5 VDD VSS sg13g2_inv_1
XNinv6 nd6 NW6 VDD VSS sg13g2_inv_1
XNinv7 nd7 NW7 VDD VSS sg13g2_inv_1
XNinv8 nd8 NW8 VDD VSS sg13g2_inv_1
XNinv9 nd9 NW9 VDD VSS sg13g2_inv_1
XdrvN0 nd0 BN0 VREF VDD VSS drv
XdrvN1 nd1 BN1 VREF VDD VSS drv
XdrvN2 nd2 BN2 VREF VDD VSS drv
XdrvN3 nd3 BN3 VREF VDD VSS drv
XdrvN4 nd4 BN4 VREF VDD VSS drv
XdrvsN5 nd5 slice_en slice_enb slice_on slice_onb VBN BN5 VREF VDD VSS drvs
XdrvsN6 nd6 slice_en slice_enb slice_on slice_onb VBN BN6 VREF VDD VSS drvs
XdrvsN7 nd7 slice_en slice_enb slice_on slice_onb VBN BN7 VREF VDD VSS drvs
XdrvsN8 nd8 slice_en slice_enb slice_on slice_onb VBN BN8 VREF VDD VSS drvs
XdrvsN9 nd9 slice_en slice_enb slice_on slice_onb VBN BN9 VREF VDD VSS drvs
XdrvsN10 VDD slice_en slice_enb slice_on slice_onb VBN BN10 VREF VDD VSS drvs
XdrvP11 VDD BP11 VREF VDD VSS drv
XdrvN11 trk BN11 VREF VDD VSS drv
Xdac XP XN LP LN BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 VSS VSS VSS VSS VDD TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VCM VSS cdac
Xtrim VSS VSS VSS VSS VDD TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VDD VSS trimbuf
Xwires XP XN LP LN VSS cdac_wires
Xsw XP XN LP LN VCM top VDD VSS topsw
Xvcm VREF VCM VSS vcmgen
Xcomp XP XN VDD VSS cmp VDD VSS comp
.ends front

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vref vref_src 0 {vref}
Rref vref_src vref 50

* common timing: track, last conversion state, then track of the new input
Vtrk trk 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0 1.5u 0 1.505u {vdd})
Vtop trk_top 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0 1.5u 0 1.505u {vdd} 2.5u {vdd} 2.505u 0)

* case a: full-scale step from code 0
Vinpa inpa_src 0 pwl(0 0.00000 1.5u 0.00000 1.505u 0.90000)
Rinpa inpa_src inpa 1k
Cinpa inpa 0 1p
Vinna inna_src 0 pwl(0 0.90000 1.5u 0.90000 1.505u 0.00000)
Rinna inna_src inna 1k
Cinna inna 0 1p
Vpa0 pa0 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpa1 pa1 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpa2 pa2 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpa3 pa3 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpa4 pa4 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0 1.5u 0 1.505u {vdd})
Vpa5 pa5 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpa6 pa6 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpa7 pa7 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpa8 pa8 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpa9 pa9 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vna0 na0 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vna1 na1 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vna2 na2 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vna3 na3 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vna4 na4 0 pwl(0 {vdd} 0.5u {vdd} 0.505u {vdd} 1.5u {vdd} 1.505u {vdd})
Vna5 na5 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vna6 na6 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vna7 na7 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vna8 na8 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vna9 na9 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Xa inpa inna trk trk_top pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 vref vdd 0 front

* case b: to mid-scale from code 1003
Vinpb inpb_src 0 pwl(0 0.88198 1.5u 0.88198 1.505u 0.44956)
Rinpb inpb_src inpb 1k
Cinpb inpb 0 1p
Vinnb innb_src 0 pwl(0 0.01802 1.5u 0.01802 1.505u 0.45044)
Rinnb innb_src innb 1k
Cinnb innb 0 1p
Vpb0 pb0 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vpb1 pb1 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vpb2 pb2 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpb3 pb3 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vpb4 pb4 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0 1.5u 0 1.505u {vdd})
Vpb5 pb5 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vpb6 pb6 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vpb7 pb7 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vpb8 pb8 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vpb9 pb9 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vnb0 nb0 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vnb1 nb1 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vnb2 nb2 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vnb3 nb3 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vnb4 nb4 0 pwl(0 {vdd} 0.5u {vdd} 0.505u {vdd} 1.5u {vdd} 1.505u {vdd})
Vnb5 nb5 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vnb6 nb6 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vnb7 nb7 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vnb8 nb8 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vnb9 nb9 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Xb inpb innb trk trk_top pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 vref vdd 0 front

* case c: to mid-scale from code 20
Vinpc inpc_src 0 pwl(0 0.01802 1.5u 0.01802 1.505u 0.45044)
Rinpc inpc_src inpc 1k
Cinpc inpc 0 1p
Vinnc innc_src 0 pwl(0 0.88198 1.5u 0.88198 1.505u 0.44956)
Rinnc innc_src innc 1k
Cinnc innc 0 1p
Vpc0 pc0 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpc1 pc1 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpc2 pc2 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vpc3 pc3 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpc4 pc4 0 pwl(0 {vdd} 0.5u {vdd} 0.505u {vdd} 1.5u {vdd} 1.505u {vdd})
Vpc5 pc5 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpc6 pc6 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpc7 pc7 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpc8 pc8 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vpc9 pc9 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vnc0 nc0 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vnc1 nc1 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vnc2 nc2 0 pwl(0 0 0.5u 0 0.505u 0 1.5u 0 1.505u 0)
Vnc3 nc3 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vnc4 nc4 0 pwl(0 {vdd} 0.5u {vdd} 0.505u 0 1.5u 0 1.505u {vdd})
Vnc5 nc5 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vnc6 nc6 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vnc7 nc7 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vnc8 nc8 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Vnc9 nc9 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
Xc inpc innc trk trk_top pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7 pc8 pc9 nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 nc8 nc9 vref vdd 0 front

* sampled error at the second fall of the top-plate switch
.meas tran p5a find v(xa.bp5) when v(xa.top)='vdd/2' fall=2
.meas tran p6a find v(xa.bp6) when v(xa.top)='vdd/2' fall=2
.meas tran p7a find v(xa.bp7) when v(xa.top)='vdd/2' fall=2
.meas tran p8a find v(xa.bp8) when v(xa.top)='vdd/2' fall=2
.meas tran p9a find v(xa.bp9) when v(xa.top)='vdd/2' fall=2
.meas tran p10a find v(xa.bp10) when v(xa.top)='vdd/2' fall=2
.meas tran xpa find v(xa.xp) when v(xa.top)='vdd/2' fall=2
.meas tran n5a find v(xa.bn5) when v(xa.top)='vdd/2' fall=2
.meas tran n6a find v(xa.bn6) when v(xa.top)='vdd/2' fall=2
.meas tran n7a find v(xa.bn7) when v(xa.top)='vdd/2' fall=2
.meas tran n8a find v(xa.bn8) when v(xa.top)='vdd/2' fall=2
.meas tran n9a find v(xa.bn9) when v(xa.top)='vdd/2' fall=2
.meas tran n10a find v(xa.bn10) when v(xa.top)='vdd/2' fall=2
.meas tran xna find v(xa.xn) when v(xa.top)='vdd/2' fall=2
.meas tran inpav find v(inpa_src) when v(xa.top)='vdd/2' fall=2
.meas tran innav find v(inna_src) when v(xa.top)='vdd/2' fall=2
.meas tran ina param='inpav-innav'
.meas tran erra param='((1*(p5a-xpa)+2*(p6a-xpa)+4*(p7a-xpa)+8*(p8a-xpa)+16*(p9a-xpa)+1*(p10a-xpa))-(1*(n5a-xna)+2*(n6a-xna)+4*(n7a-xna)+8*(n8a-xna)+16*(n9a-xna)+1*(n10a-xna)))/32-ina'
.meas tran p5b find v(xb.bp5) when v(xb.top)='vdd/2' fall=2
.meas tran p6b find v(xb.bp6) when v(xb.top)='vdd/2' fall=2
.meas tran p7b find v(xb.bp7) when v(xb.top)='vdd/2' fall=2
.meas tran p8b find v(xb.bp8) when v(xb.top)='vdd/2' fall=2
.meas tran p9b find v(xb.bp9) when v(xb.top)='vdd/2' fall=2
.meas tran p10b find v(xb.bp10) when v(xb.top)='vdd/2' fall=2
.meas tran xpb find v(xb.xp) when v(xb.top)='vdd/2' fall=2
.meas tran n5b find v(xb.bn5) when v(xb.top)='vdd/2' fall=2
.meas tran n6b find v(xb.bn6) when v(xb.top)='vdd/2' fall=2
.meas tran n7b find v(xb.bn7) when v(xb.top)='vdd/2' fall=2
.meas tran n8b find v(xb.bn8) when v(xb.top)='vdd/2' fall=2
.meas tran n9b find v(xb.bn9) when v(xb.top)='vdd/2' fall=2
.meas tran n10b find v(xb.bn10) when v(xb.top)='vdd/2' fall=2
.meas tran xnb find v(xb.xn) when v(xb.top)='vdd/2' fall=2
.meas tran inpbv find v(inpb_src) when v(xb.top)='vdd/2' fall=2
.meas tran innbv find v(innb_src) when v(xb.top)='vdd/2' fall=2
.meas tran inb param='inpbv-innbv'
.meas tran errb param='((1*(p5b-xpb)+2*(p6b-xpb)+4*(p7b-xpb)+8*(p8b-xpb)+16*(p9b-xpb)+1*(p10b-xpb))-(1*(n5b-xnb)+2*(n6b-xnb)+4*(n7b-xnb)+8*(n8b-xnb)+16*(n9b-xnb)+1*(n10b-xnb)))/32-inb'
.meas tran p5c find v(xc.bp5) when v(xc.top)='vdd/2' fall=2
.meas tran p6c find v(xc.bp6) when v(xc.top)='vdd/2' fall=2
.meas tran p7c find v(xc.bp7) when v(xc.top)='vdd/2' fall=2
.meas tran p8c find v(xc.bp8) when v(xc.top)='vdd/2' fall=2
.meas tran p9c find v(xc.bp9) when v(xc.top)='vdd/2' fall=2
.meas tran p10c find v(xc.bp10) when v(xc.top)='vdd/2' fall=2
.meas tran xpc find v(xc.xp) when v(xc.top)='vdd/2' fall=2
.meas tran n5c find v(xc.bn5) when v(xc.top)='vdd/2' fall=2
.meas tran n6c find v(xc.bn6) when v(xc.top)='vdd/2' fall=2
.meas tran n7c find v(xc.bn7) when v(xc.top)='vdd/2' fall=2
.meas tran n8c find v(xc.bn8) when v(xc.top)='vdd/2' fall=2
.meas tran n9c find v(xc.bn9) when v(xc.top)='vdd/2' fall=2
.meas tran n10c find v(xc.bn10) when v(xc.top)='vdd/2' fall=2
.meas tran xnc find v(xc.xn) when v(xc.top)='vdd/2' fall=2
.meas tran inpcv find v(inpc_src) when v(xc.top)='vdd/2' fall=2
.meas tran inncv find v(innc_src) when v(xc.top)='vdd/2' fall=2
.meas tran inc param='inpcv-inncv'
.meas tran errc param='((1*(p5c-xpc)+2*(p6c-xpc)+4*(p7c-xpc)+8*(p8c-xpc)+16*(p9c-xpc)+1*(p10c-xpc))-(1*(n5c-xnc)+2*(n6c-xnc)+4*(n7c-xnc)+8*(n8c-xnc)+16*(n9c-xnc)+1*(n10c-xnc)))/32-inc'
.meas tran settle_error_lsb param='max(abs(erra),max(abs(errb),abs(errc)))/1.757813e-03'
.meas tran error_full_scale_lsb param='erra/1.757813e-03'
.meas tran error_from_1003_lsb param='errb/1.757813e-03'
.meas tran error_from_20_lsb param='errc/1.757813e-03'

.tran 1n 2.6u
.end
