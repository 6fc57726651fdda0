sar10 top-plate hold leakage
.include ../cells/topsw.spice
.include ../cells/vcmgen.spice
.option method=gear reltol=1e-4

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 50
Xvcm vref vcm 0 vcmgen

* switch off, X held 0.42 V below VCM, the other nodes at VCM
Vtop trk_top 0 0
Vx xp 0 0.03
Vxn xn 0 0.45
Vlp lp 0 0.45
Vln ln 0 0.45
Xsw xp xn lp ln vcm trk_top vdd 0 topsw

* charge lost over the first 3 us of a conversion, on 2.6 pF of X
.param c_x=2.6p gain_x=0.87 lsb=1.7578m
.tran 10n 3u
.meas tran leak_na avg i(Vx) from=0 to=3u
.meas tran hold_leak_na param='leak_na*1e9'
.meas tran hold_error_lsb param='abs(leak_na)*3u/c_x/gain_x/lsb'
.end
