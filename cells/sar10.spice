* sar10 analog top
.subckt sar10 VDD VSS VREF INP INN TP TN CLK RST_N SEL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DCH EOC

* controller under Icarus
Aclock_in [clk_buf rst_buf sel_buf cmp_out] [clk_d rst_d sel_d cmp_d] logic_in
Actrl [clk_d rst_d sel_d cmp_d] [trk_d trk_top_d cmp_en_d msel_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dch_d eoc_d] sar_ctrl_model
Aout [trk_d trk_top_d cmp_en_d msel_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dch_d eoc_d] [trk_a trk_top_a cmp_en_a msel_a dp9_a dp8_a dp7_a dp6_a dp5_a dp4_a dp3_a dp2_a dp1_a dp0_a dn9_a dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a dn0_a DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DCH EOC] logic_out
* Load the compiled controller from the deck's own folder, because ngspice lowercases
* the path in sim_args and a folder name with capitals is then not found.
.model sar_ctrl_model d_cosim simulation="ivlng" sim_args=["sar_ctrl.vvp"]
* Set bridge delays to 10 ps, since XSPICE defaults to 1 ns and the kit's cells add the real edges.
* Give the input bridge one threshold. Between two thresholds it reports an unknown
* level, and Icarus takes 0 to x and x to 1 as two rising edges of the clock.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* input buffers
Xclk_buf clk_buf CLK VDD VSS sg13g2_buf_2
Xrst_buf rst_buf RST_N VDD VSS sg13g2_buf_1
Xsel_buf sel_buf SEL VDD VSS sg13g2_buf_1

* control buffers
Xtrk_buf trk trk_a VDD VSS sg13g2_buf_4
Xtrk_top_buf trk_top trk_top_a VDD VSS sg13g2_buf_1
Xcmp_en_buf cmp_en cmp_en_a VDD VSS sg13g2_buf_1
Xmsel_buf msel msel_a VDD VSS sg13g2_buf_1

* bit inverters, so that a 1 puts the plate at VREF
Xpbit0 pd0 dp0_a VDD VSS sg13g2_inv_1
Xpbit1 pd1 dp1_a VDD VSS sg13g2_inv_1
Xpbit2 pd2 dp2_a VDD VSS sg13g2_inv_1
Xpbit3 pd3 dp3_a VDD VSS sg13g2_inv_1
Xpbit4 pd4 dp4_a VDD VSS sg13g2_inv_1
Xpbit5 pd5 dp5_a VDD VSS sg13g2_inv_1
Xpbit6 pd6 dp6_a VDD VSS sg13g2_inv_1
Xpbit7 pd7 dp7_a VDD VSS sg13g2_inv_1
Xpbit8 pd8 dp8_a VDD VSS sg13g2_inv_1
Xpbit9 pd9 dp9_a VDD VSS sg13g2_inv_1
Xnbit0 nd0 dn0_a VDD VSS sg13g2_inv_1
Xnbit1 nd1 dn1_a VDD VSS sg13g2_inv_1
Xnbit2 nd2 dn2_a VDD VSS sg13g2_inv_1
Xnbit3 nd3 dn3_a VDD VSS sg13g2_inv_1
Xnbit4 nd4 dn4_a VDD VSS sg13g2_inv_1
Xnbit5 nd5 dn5_a VDD VSS sg13g2_inv_1
Xnbit6 nd6 dn6_a VDD VSS sg13g2_inv_1
Xnbit7 nd7 dn7_a VDD VSS sg13g2_inv_1
Xnbit8 nd8 dn8_a VDD VSS sg13g2_inv_1
Xnbit9 nd9 dn9_a VDD VSS sg13g2_inv_1

* input multiplexer
Xmux INP INN TP TN VBP VBN msel trk VDD VSS inmux

* LSB drivers and terminations
XdrvP0 pd0 BP0 VREF VDD VSS drv
XdrvP1 pd1 BP1 VREF VDD VSS drv
XdrvP2 pd2 BP2 VREF VDD VSS drv
XdrvP3 pd3 BP3 VREF VDD VSS drv
XdrvP4 pd4 BP4 VREF VDD VSS drv
XdrvN0 nd0 BN0 VREF VDD VSS drv
XdrvN1 nd1 BN1 VREF VDD VSS drv
XdrvN2 nd2 BN2 VREF VDD VSS drv
XdrvN3 nd3 BN3 VREF VDD VSS drv
XdrvN4 nd4 BN4 VREF VDD VSS drv
XdrvP11 VDD BP11 VREF VDD VSS drv
* The N termination goes to VREF when tracking ends, which sets the (d - 512) thresholds.
XdrvN11 trk BN11 VREF VDD VSS drv

* sampling slices
Xpre trk slice_en slice_enb slice_on slice_onb VDD VSS predriver
XdrvsP5 pd5 slice_en slice_enb slice_on slice_onb VBP BP5 VREF VDD VSS drvs
XdrvsP6 pd6 slice_en slice_enb slice_on slice_onb VBP BP6 VREF VDD VSS drvs
XdrvsP7 pd7 slice_en slice_enb slice_on slice_onb VBP BP7 VREF VDD VSS drvs
XdrvsP8 pd8 slice_en slice_enb slice_on slice_onb VBP BP8 VREF VDD VSS drvs
XdrvsP9 pd9 slice_en slice_enb slice_on slice_onb VBP BP9 VREF VDD VSS drvs
XdrvsP10 VDD slice_en slice_enb slice_on slice_onb VBP BP10 VREF VDD VSS drvs
XdrvsN5 nd5 slice_en slice_enb slice_on slice_onb VBN BN5 VREF VDD VSS drvs
XdrvsN6 nd6 slice_en slice_enb slice_on slice_onb VBN BN6 VREF VDD VSS drvs
XdrvsN7 nd7 slice_en slice_enb slice_on slice_onb VBN BN7 VREF VDD VSS drvs
XdrvsN8 nd8 slice_en slice_enb slice_on slice_onb VBN BN8 VREF VDD VSS drvs
XdrvsN9 nd9 slice_en slice_enb slice_on slice_onb VBN BN9 VREF VDD VSS drvs
XdrvsN10 VDD slice_en slice_enb slice_on slice_onb VBN BN10 VREF VDD VSS drvs

* array, wiring and trim
Xdac XP XN LP LN BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VCM VSS cdac
Xwires XP XN LP LN VSS cdac_wires
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VDD VSS trimbuf

* top plates, reference and comparator
Xtop XP XN LP LN VCM trk_top VDD VSS topsw
Xvcm VREF VCM VSS vcmgen
Xcomp XP XN clk_buf cmp_en cmp_out VDD VSS comp

.ends sar10
