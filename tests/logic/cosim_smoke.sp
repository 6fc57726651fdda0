* sar_ctrl under d_cosim

* Build the model and run from the project root:
*   make vvp
*   ngspice -b tests/logic/cosim_smoke.sp
* The trial and the comparator are behavioural here, because the deck checks
* the controller's schedule and codes, not the analog blocks.

.param supply=1.2 reference=0.9 lsb={2 * reference / 1024}
.param sense_vd=0.3 temp_vd=-0.5

* Supplies and logic inputs with 5 ns edges
vvdd vdd 0 {supply}
vclk clk 0 pulse(0 {supply} 0 5n 5n 495n 1u)
vrst rst_n 0 pwl(0 0 2.3u 0 2.305u {supply})
vsel sel 0 pwl(0 0 20u 0 20.005u {supply})

* Controller
.model sarctrl d_cosim simulation="ivlng" sim_args=["build/sar_ctrl.vvp"] delay=300p
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={supply} t_rise=100p t_fall=100p

ain [clk rst_n sel cmp_a] [clk_d rst_n_d sel_d cmp_d] logic_in
acore [clk_d rst_n_d sel_d cmp_d]
+ [trk_d trk_top_d cmp_en_d msel_d
+ dp_d9 dp_d8 dp_d7 dp_d6 dp_d5 dp_d4 dp_d3 dp_d2 dp_d1 dp_d0
+ dn_d9 dn_d8 dn_d7 dn_d6 dn_d5 dn_d4 dn_d3 dn_d2 dn_d1 dn_d0
+ dout_d9 dout_d8 dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0
+ dch_d eoc_d] sarctrl
aout [trk_d trk_top_d cmp_en_d msel_d
+ dp_d9 dp_d8 dp_d7 dp_d6 dp_d5 dp_d4 dp_d3 dp_d2 dp_d1 dp_d0
+ dn_d9 dn_d8 dn_d7 dn_d6 dn_d5 dn_d4 dn_d3 dn_d2 dn_d1 dn_d0
+ dout_d9 dout_d8 dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0
+ dch_d eoc_d]
+ [trk trk_top cmp_en msel
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dch eoc] logic_out

* Trial threshold from DP and the selected input
btrial trial 0 v = {lsb} * ((v(dp9) * 512 + v(dp8) * 256 + v(dp7) * 128 + v(dp6) * 64
+ + v(dp5) * 32 + v(dp4) * 16 + v(dp3) * 8 + v(dp2) * 4 + v(dp1) * 2 + v(dp0)) / {supply} - 512)
binput input 0 v = v(msel) > {supply / 2} ? {temp_vd} : {sense_vd}
bcmp cmp_a 0 v = v(trial) > v(input) ? {supply} : 0

* Result as a number
bcode code 0 v = (v(dout9) * 512 + v(dout8) * 256 + v(dout7) * 128 + v(dout6) * 64
+ + v(dout5) * 32 + v(dout4) * 16 + v(dout3) * 8 + v(dout2) * 4 + v(dout1) * 2 + v(dout0)) / {supply}
bcomplement mismatch 0 v = abs(v(dp0) + v(dn0) - {supply}) + abs(v(dp9) + v(dn9) - {supply})

.option method=gear reltol=1e-4
.tran 10n 45u

* First result at 17 us and the next two 12 us apart
.meas tran code_first find v(code) at=17.5u
.meas tran code_second find v(code) at=29.5u
.meas tran code_third find v(code) at=41.5u
.meas tran channel_third find v(dch) at=41.5u
.meas tran eoc_width trig v(eoc) val={supply / 2} rise=1 targ v(eoc) val={supply / 2} fall=1
.meas tran track_dn4 find v(dn4) at=5.5u
.meas tran complement_error find v(mismatch) at=10.5u

* Schedule of the first conversion and the channel latched for the third
.meas tran trk_top_fall when v(trk_top)={supply / 2} fall=1
.meas tran trk_fall when v(trk)={supply / 2} fall=1
.meas tran cmp_en_rise when v(cmp_en)={supply / 2} rise=1
.meas tran msel_rise when v(msel)={supply / 2} rise=1

.control
set num_threads=1
echo expected codes 682 then 682 then 227 on channel 1
echo expected trk_top to fall at 6 us
echo expected trk and cmp_en to switch at 7 us
echo expected msel to rise at 29 us
.endc

.end
