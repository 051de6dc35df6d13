* step.sp : unit-count steps while running

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_top.spice
.include $ROOT/benches/bench.inc
.param units_t1 = 300u
.param units_1  = 4
.param units_t2 = 500u
.param units_2  = 1
.param units_t3 = 650u
.param units_3  = 2
.param units_t4 = 800u
.param units_4  = 4

* Units 1, then 4 at 300 us, 1 at 500 us, 2 at 650 us and 4 at 800 us.

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_top

* ------------------------------------------------------------------------------
* Output common mode
* ------------------------------------------------------------------------------
Bocm   ocm    0      V = (v(outp) + v(outn)) / 2

.control
set num_threads=1
save v(ocm) v(xdut.vbp) v(xdut.vbn) v(xdut.vgb) v(xdut.xcore.xdamp.cm) v(count) v(xdut.u2) v(xdut.u34) v(vdd)
tran 0.2u 1000u 0 0.5u

* unit selects against the requested count before each step and at the end
let phases_selected = 0
let vdd_half = v(vdd)[0] / 2
meas tran count_0 find v(count)     at=299u
meas tran u2_0    find v(xdut.u2)   at=299u
meas tran u34_0   find v(xdut.u34)  at=299u
meas tran count_a find v(count)     at=499u
meas tran u2_a    find v(xdut.u2)   at=499u
meas tran u34_a   find v(xdut.u34)  at=499u
meas tran count_b find v(count)     at=649u
meas tran u2_b    find v(xdut.u2)   at=649u
meas tran u34_b   find v(xdut.u34)  at=649u
meas tran count_c find v(count)     at=799u
meas tran u2_c    find v(xdut.u2)   at=799u
meas tran u34_c   find v(xdut.u34)  at=799u
meas tran count_d find v(count)     at=999u
meas tran u2_d    find v(xdut.u2)   at=999u
meas tran u34_d   find v(xdut.u34)  at=999u
let units_0 = 1 + (u2_0 gt vdd_half) + 2 * (u34_0 gt vdd_half)
let units_a = 1 + (u2_a gt vdd_half) + 2 * (u34_a gt vdd_half)
let units_b = 1 + (u2_b gt vdd_half) + 2 * (u34_b gt vdd_half)
let units_c = 1 + (u2_c gt vdd_half) + 2 * (u34_c gt vdd_half)
let units_d = 1 + (u2_d gt vdd_half) + 2 * (u34_d gt vdd_half)
let phases_selected = (abs(units_0 - count_0) lt 0.5) + (abs(units_a - count_a) lt 0.5) + (abs(units_b - count_b) lt 0.5) + (abs(units_c - count_c) lt 0.5) + (abs(units_d - count_d) lt 0.5)
print units_0 units_a units_b units_c units_d
if phases_selected ne 5
  echo "unit selects do not match the requested count"
  quit
end
let vbp = v(xdut.vbp)
let vbn = v(xdut.vbn)

* levels before each step
meas tran ocm_a  find v(ocm) at=299u
meas tran ocm_b  find v(ocm) at=499u
meas tran ocm_c  find v(ocm) at=799u
meas tran vbp_0  find vbp at=299u
meas tran vbn_0  find vbn at=299u

* 1 to 4 units
meas tran ocm_hi_a max v(ocm) from=300u to=500u
meas tran ocm_lo_a min v(ocm) from=300u to=500u
meas tran ocm_e_a  find v(ocm) at=499u
meas tran tail_hi_a max v(ocm) from=479u to=499u
meas tran tail_lo_a min v(ocm) from=479u to=499u
let tail_a_mv = 1000 * (tail_hi_a - tail_lo_a)
let err_a = abs(v(ocm) - ocm_e_a)
meas tran emax_a max err_a from=300u to=499u
if emax_a > 0.01
  meas tran t_a when err_a=0.01 cross=last from=300u to=499u
else
  let t_a = 300u
end

* 4 to 1 units
meas tran ocm_hi_b max v(ocm) from=500u to=650u
meas tran ocm_lo_b min v(ocm) from=500u to=650u
meas tran ocm_e_b  find v(ocm) at=649u
meas tran tail_hi_b max v(ocm) from=629u to=649u
meas tran tail_lo_b min v(ocm) from=629u to=649u
let tail_b_mv = 1000 * (tail_hi_b - tail_lo_b)
let err_b = abs(v(ocm) - ocm_e_b)
meas tran emax_b max err_b from=500u to=649u
if emax_b > 0.01
  meas tran t_b when err_b=0.01 cross=last from=500u to=649u
else
  let t_b = 500u
end

* 2 to 4 units
meas tran ocm_hi_c max v(ocm) from=800u to=1000u
meas tran ocm_lo_c min v(ocm) from=800u to=1000u
meas tran ocm_e_c  find v(ocm) at=999u
meas tran tail_hi_c max v(ocm) from=979u to=999u
meas tran tail_lo_c min v(ocm) from=979u to=999u
let tail_c_mv = 1000 * (tail_hi_c - tail_lo_c)
let err_c = abs(v(ocm) - ocm_e_c)
meas tran emax_c max err_c from=800u to=999u
if emax_c > 0.01
  meas tran t_c when err_c=0.01 cross=last from=800u to=999u
else
  let t_c = 800u
end

* bias lines over all steps
meas tran vbp_hi max vbp from=300u to=1000u
meas tran vbp_lo min vbp from=300u to=1000u
meas tran vbn_hi max vbn from=300u to=1000u
meas tran vbn_lo min vbn from=300u to=1000u

let ocm_step_mv   = 1000 * max(max(ocm_hi_a - ocm_a, ocm_a - ocm_lo_a), max(max(ocm_hi_b - ocm_b, ocm_b - ocm_lo_b), max(ocm_hi_c - ocm_c, ocm_c - ocm_lo_c)))
let settle_1to4_us = 1e6 * (t_a - 300u)
let settle_4to1_us = 1e6 * (t_b - 500u)
let settle_2to4_us = 1e6 * (t_c - 800u)
let vbp_step_mv   = 1000 * max(vbp_hi - vbp_0, vbp_0 - vbp_lo)
let vbn_step_mv   = 1000 * max(vbn_hi - vbn_0, vbn_0 - vbn_lo)
print ocm_step_mv vbp_step_mv vbn_step_mv tail_a_mv tail_b_mv tail_c_mv

* A settling time stands only where the output was still over the last
* 20 us before the next step, because the band is taken about that level.
if tail_a_mv < 1
  print settle_1to4_us
else
  echo "output common mode still moving before the step at 500 us"
end
if tail_b_mv < 1
  print settle_4to1_us
else
  echo "output common mode still moving before the step at 650 us"
end
if tail_c_mv < 1
  print settle_2to4_us
else
  echo "output common mode still moving at the end"
end
.endc
.end
