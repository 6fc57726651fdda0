sar10 comparator input-referred noise, drawn comparator and core alone
* Keep the default sparse solver, since KLU breaks .noise. A small chgtol keeps
* the latch nodes under step control in the transient.
.option method=gear reltol=1e-4 chgtol=1e-16
.param vcm=0.44

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1

* The source resistors are noiseless because the sampled top plates carry no
* resistor noise into the decision. Their sampled noise is the kT/C term below.
Vip ip_src 0 dc {vcm} ac 1
Rip ip_src inp 1k noisy=0
Cip inp 0 1p
Vin in_src 0 dc {vcm}
Rin in_src inn 1k noisy=0
Cin inn 0 1p

* comparator held in evaluation for the noise run
Xn inp inn 0 en out_n vdd 0 comp
Ven en 0 {vdd}

* Hold both integration nodes at their mid-integration level with voltage sources,
* so the operating point has the tail on and the pair in saturation. The currents
* into the nodes are read through noiseless current-controlled sources.
Vsp xn.dp 0 dc 0.2
Vsn xn.dn 0 dc 0.2
Hp outp 0 Vsp 1e4
Hn outn 0 Vsn 1e4

* clocked comparator for the integration time, real clock with 5 ns edges
Vtp tp_src 0 dc {vcm}
Rtp tp_src tinp 1k
Ctp tinp 0 1p
Vtn tn_src 0 dc {vcm}
Rtn tn_src tinn 1k
Ctn tinn 0 1p
Vclk clk 0 pulse({vdd} 0 100n 5n 5n 495n 1u)
Xt tinp tinn clk en out_t vdd 0 comp
Cout out_t 0 5f

* corner temperature for kT/C
Btemp temp_c 0 v=temper

* Probe the drawn core alone, trim word 16, with its bank gates driven from ideal sources in place
* of the trim buffers. The top-plate switches and the wires to them are left off, which lowered C_x
* by 0.6 % at fast_hot and so raises kT/C a little.
Vpdd pvdd 0 {vdd}
Vpcm pvcm 0 0.45
Vptrim0 ptrim0 0 0
Vptrim4 ptrim4 0 {vdd}
Vptrimb0 ptrimb0 0 {vdd}
Vptrimb1 ptrimb1 0 {vdd}
Vptrimb2 ptrimb2 0 {vdd}
Vptrimb3 ptrimb3 0 {vdd}
Vptrimb4 ptrimb4 0 0

* Probe X with L held at VCM, which keeps every node of the probe on a DC path. A floating L,
* as in the bit cycles, lowers C_x by about 0.1 %.
Vcx cxp 0 dc 0.45 ac 1
Vcxn cxn 0 0.45
Vclp clp 0 0.45
Vcln cln 0 0.45
Vcs csample 0 0
Xcdac cxp cxn clp cln 0 0 0 0 0 csample csample csample csample csample csample 0 0 0 0 0 0 0 0 0 0 0 0 0 ptrim0 ptrim0 ptrim0 ptrim0 ptrim4 ptrimb0 ptrimb1 ptrimb2 ptrimb3 ptrimb4 pvcm 0 cdac
Xccomp cxp cxn pvdd 0 ccmp pvdd 0 comp

.control
set num_threads=1
* find the integration time: tail on until the latch pair starts to conduct
save v(xt.rst) v(xt.lp) v(xt.ln) v(xt.dp) v(xt.dn) v(temp_c) i(Vcx) i(Vcs)
tran 0.05n 200n
let rst_level = v(xt.rst)[0] / 2
meas tran t_on when v(xt.rst)=rst_level fall=1
meas tran t_end when v(xt.lp)=0.05 rise=1
meas tran v_end find v(xt.dp) at=t_end
let t_int = t_end - t_on
let v_mid = v_end / 2
let temp_k = v(temp_c)[0] + 273.15
let t_int_ns = t_int * 1e9
set t_int = "$&t_int"
set temp_k = "$&temp_k"
echo "integration_ns = $&t_int_ns"
echo "integration_end_v = $&v_end"

* bias the held comparator halfway through integration
alter Vsp dc = v_mid
alter Vsn dc = v_mid
delete all

* capacitance of X and gain to X at 1 MHz
ac lin 1 1meg 1meg
let c_x = abs(imag(i(Vcx))) / (2 * pi * 1e6)
let gain_x = abs(imag(i(Vcs))) / (2 * pi * 1e6) / c_x
let c_x_pf = c_x * 1e12
set c_x = "$&c_x"
set gain_x = "$&gain_x"
echo "c_x_pf = $&c_x_pf"
echo "gain_x = $&gain_x"

* This is an estimate from .noise, because ngspice has no periodic noise analysis.
* The integration acts as a window of length t_int, so the output density is weighted
* by sinc^2(pi f t_int), whose equivalent noise bandwidth is 1/(2 t_int) for white noise.
* Refer the result to the comparator input by the gain at 1 MHz rather than by inoise, since
* the 1 pF at the pin rolls the gain off above 160 MHz and inflates inoise there.
* Start at 10 Hz to keep the flicker noise of a long record.
noise v(outp,outn) Vip dec 40 10 20g
setplot noise1
let f = frequency
let x = pi * f * $t_int
let weight = (sin(x) / x)^2
let density = onoise_spectrum^2 * weight * f
let out_var = mean(density) * length(f) * ln(10) / 40
let gain = onoise_spectrum[200] / inoise_spectrum[200]
let comp_noise_mv = sqrt(out_var) / gain * 1e3
let enbw_mhz = 1 / (2 * $t_int) / 1e6
let white_nv = inoise_spectrum[240] * 1e9

* sampled kT/C of both top plates, differential, then both terms referred from X to the input
let ktc_noise_mv = sqrt(2 * boltz * $temp_k / $c_x) * 1e3
let input_noise_mv = sqrt(comp_noise_mv^2 + ktc_noise_mv^2) / $gain_x

echo "enbw_mhz = $&enbw_mhz"
echo "white_density_nv = $&white_nv"
echo "comp_noise_mv = $&comp_noise_mv"
echo "ktc_noise_mv = $&ktc_noise_mv"
echo "input_noise_mv = $&input_noise_mv"

* CPU time of the analyses, for the run-time table
rusage time
.endc
.end
