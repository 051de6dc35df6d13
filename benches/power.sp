* power.sp : active supply power, reference current counted

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_top.spice
.include $ROOT/benches/bench.inc

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_top

.control
set num_threads=1
save i(vdd) v(vdd) v(rdy) v(count) v(xdut.u2) v(xdut.u34)
tran 0.2u 600u 0 0.5u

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

* The reference source hangs on vdd, so i(vdd) carries it.
meas tran q_vdd integ i(vdd) from=400u to=600u
let i_avg_ua    = -1e6 * q_vdd / 200u
let p_active_uw = i_avg_ua * v(vdd)[0]
print i_avg_ua p_active_uw
.endc
.end
