sar10 top-plate hold leakage
.include ../cells/cdac.spice
.include ../cells/cdac_wires.spice
.include ../cells/trimbuf.spice
.include ../cells/topsw.spice
.include ../cells/vcmgen.spice
.include ../cells/comp.spice
.option method=gear reltol=1e-4

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 50
Xvcm vref vcm 0 vcmgen
Vtop trk_top 0 0

* trim word 16
Vtrim0 trim0 0 0
Vtrim4 trim4 0 {vdd}
Xtrim trim0 trim0 trim0 trim0 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd 0 trimbuf

* switch off, X held 0.42 V below VCM, the other top nodes at VCM, plates at VSS
Vx xp 0 0.03
Vxn xn 0 0.45
Vlp lp 0 0.45
Vln ln 0 0.45
Xdac xp xn lp ln 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 trim0 trim0 trim0 trim0 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vcm 0 cdac
Xwires xp xn lp ln 0 cdac_wires
Xsw xp xn lp ln vcm trk_top vdd 0 topsw
Xcomp xp xn vdd 0 cmp vdd 0 comp

* Probe X with L held at VCM, which keeps every node of the probe on a DC path. A floating L,
* as in the bit cycles, lowers C_x by about 0.1 %.
Vcx cxp 0 dc 0.45 ac 1
Vcxn cxn 0 0.45
Vclp clp 0 0.45
Vcln cln 0 0.45
Vcs csample 0 0
Xcdac cxp cxn clp cln 0 0 0 0 0 csample csample csample csample csample csample 0 0 0 0 0 0 0 0 0 0 0 0 0 trim0 trim0 trim0 trim0 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vcm 0 cdac
Xcwires cxp cxn clp cln 0 cdac_wires
Xcsw cxp cxn clp cln vcm trk_top vdd 0 topsw
Xccomp cxp cxn vdd 0 ccmp vdd 0 comp

.control
set num_threads=1
save i(Vx) i(Vcx) i(Vcs)

* charge lost over the first 3 us of a conversion
tran 10n 3u
meas tran leak_a avg i(Vx) from=0 to=3u
set leak_a = "$&leak_a"

ac lin 1 1meg 1meg
let c_x = abs(imag(i(Vcx))) / (2 * pi * 1e6)
let gain_x = abs(imag(i(Vcs))) / (2 * pi * 1e6) / c_x
let c_x_pf = c_x * 1e12
let hold_leak_na = $leak_a * 1e9
let hold_error_lsb = abs($leak_a) * 3e-6 / c_x / gain_x / 1.7578e-3
echo "c_x_pf = $&c_x_pf"
echo "gain_x = $&gain_x"
echo "hold_leak_na = $&hold_leak_na"
echo "hold_error_lsb = $&hold_error_lsb"

* CPU time of the analyses, for the run-time table
rusage time
.endc
.end
