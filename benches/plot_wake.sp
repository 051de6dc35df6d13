* plot_wake.sp : output common mode and rdy after en, for the datasheet

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_top.spice
.include $ROOT/benches/bench.inc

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
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ocm) v(rdy) v(en) v(vcm) v(count) v(xdut.u2) v(xdut.u34) v(vdd)
tran 0.2u 200u 0 0.5u

* unit selects at the end against the requested count
let last_point = length(v(count)) - 1
let units_requested = -1
let units_requested = v(count)[last_point]
let units_selected = 0
let units_selected = 1 + (v(xdut.u2)[last_point] gt v(vdd)[last_point] / 2) + 2 * (v(xdut.u34)[last_point] gt v(vdd)[last_point] / 2)
print units_selected
if abs(units_selected - units_requested) gt 0.5
  echo "unit selects do not match the requested count"
  quit
end

meas tran t_en  when v(en)=0.5 rise=1
meas tran t_rdy when v(rdy)=0.5 rise=1
meas tran ocm_end_v find v(ocm) at=199u
let t_rdy_us = 1e6 * (t_rdy - t_en)
print t_rdy_us

* 0.5 us grid, so that the file stays small
linearize v(ocm) v(rdy) v(en) v(vcm)
wrdata plot_wake.dat v(en) v(rdy) v(ocm) v(vcm)
.endc
.end
