sar10 comparator offset
* Keep chgtol far below the charge of a latch node. At the default of 10 fC the
* step control ignores femtofarad nodes, and the latch can flip at a clock edge.
.option method=gear reltol=1e-4 chgtol=1e-16
.param vcm=0.44 span=0.03 cycles=60

* supplies
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1

* Ramp the differential input from -span/2 to +span/2, 0.5 mV a cycle.
* A span of 30 mV covers 6 sigma of the mismatch offset (2.5 mV at typ).
Vip ip_src 0 pwl(0 {vcm - span/4} 1u {vcm - span/4} {1u + cycles * 1u} {vcm + span/4})
Rip ip_src inp 1k
Cip inp 0 1p
Vin in_src 0 pwl(0 {vcm + span/4} 1u {vcm + span/4} {1u + cycles * 1u} {vcm - span/4})
Rin in_src inn 1k
Cin inn 0 1p

* clock and enable
Vclk clk 0 pulse({vdd} 0 0.5u 5n 5n 495n 1u)
Ven en 0 {vdd}

* comparator with an input of the logic as its load
Xc inp inn clk en out vdd 0 comp
Cout out 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) i(Vdd)
* Stop the ramp once the first decision after 1.5 us has set OUT, since the rest of it holds no
* figure. OUT can start high at the operating point. 0.9 V lies above half of the highest supply
* and below the lowest one.
stop when time > 1.5u when v(out) > 0.9
tran 0.5n 62u 0 2n

* find the first decision that sets OUT
let mid_level = v(vdd)[0] / 2
meas tran t_flip when v(out)=mid_level rise=1 td=1.5u

* Read the input just before that decision starts, since kickback disturbs it during evaluation.
let t_input = floor((t_flip - 0.5e-6) / 1e-6) * 1e-6 + 0.5e-6 - 1e-9
meas tran vp_flip find v(inp) at=t_input
meas tran vn_flip find v(inn) at=t_input
let offset_coarse_mv = (vp_flip - vn_flip) * 1e3
echo "offset_coarse_mv = $&offset_coarse_mv"

* average supply power up to that decision, every cycle a decision
meas tran supply_current avg i(Vdd) from=2u to=t_flip
let comp_power_uw = -supply_current * v(vdd)[0] * 1e6
echo "comp_power_uw = $&comp_power_uw"

* The ramp's step of 0.5 mV brackets the threshold. Halve the bracket five times with single decisions
* from a held input, each the first evaluation after the operating point, down to about 16 uV.
let t_before = t_input - 1e-6
meas tran vp_before find v(inp) at=t_before
meas tran vn_before find v(inn) at=t_before
* Keep the bracket in shell variables, because each transient opens a plot of its own.
let bracket_high = vp_flip - vn_flip
let bracket_low = vp_before - vn_before
let bracket_common = (vp_flip + vn_flip) / 2
set high = "$&bracket_high"
set low = "$&bracket_low"
set common = "$&bracket_common"
set level = "$&mid_level"
delete all
repeat 5
  let mid = ($high + $low) / 2
  let vp_hold = $common + mid / 2
  let vn_hold = $common - mid / 2
  set middle = "$&mid"
  alter @Vip[pwl] = [ 0 $&vp_hold 2u $&vp_hold ]
  alter @Vin[pwl] = [ 0 $&vn_hold 2u $&vn_hold ]
  tran 0.5n 1.1u 0 2n
  meas tran out_held find v(out) at=1.05u
  echo "bisection: input $middle V, OUT $&out_held V"
  if out_held > $level
    set high = $middle
  else
    set low = $middle
  end
end
let offset_fine_mv = ($high + $low) / 2 * 1e3
echo "offset_mv = $&offset_fine_mv"

* CPU time of the analyses, for the run-time table
rusage time
.endc
.end
