* ac_top.sp : centre frequency of the whole macro at one unit

.include $ROOT/benches/bench.inc
.param vin_ac = 1

* The logic's nodes are held by sources at their voltages at the end of the
* wake-up transient of benches/ac_top_state.sp, which scripts/ac_top.tcl
* writes here. The operating point alone has no memory, so the
* synchroniser's latches could settle either way; the script checks that
* the sources carry almost nothing, so that they only choose the state. At
* ac they ground logic nodes, which carry no signal.
.include held.inc

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_top

.control
set num_threads=1
let vsupply = @vdd[dc]
set vsupply = "$&vsupply"
print vsupply

* Operating point of the running macro
* en is held high and clk low, as at the end of the wake-up, and the
* operating point is taken only if rdy is high, which releases hold.
alter ven dc = $vsupply
op
set wr_vecnames
wrdata held.txt all
let ready = v(rdy) / $vsupply
print ready
if ready < 0.9
  echo "the synchroniser did not settle in its running state"
  quit
end

* unit selects against the requested count
let units_requested = -1
let units_requested = v(count)
let units_selected = 0
let units_selected = 1 + (v(xdut.u2) gt $vsupply / 2) + 2 * (v(xdut.u34) gt $vsupply / 2)
print units_selected
if abs(units_selected - units_requested) gt 0.5
  echo "unit selects do not match the requested count"
  quit
end

* one unit
ac dec 100 100 30k
let h   = v(outp) - v(outn)
let hdb = db(h)
let ph  = 180 / pi * vp(h)
meas ac f0_1u_hz when ph=0
meas ac gpk_1u_db max hdb
let g3 = gpk_1u_db - 3.0103
meas ac flo_1u_hz when hdb=g3 cross=1
meas ac fhi_1u_hz when hdb=g3 cross=2
let q_1u = f0_1u_hz / (fhi_1u_hz - flo_1u_hz)
print q_1u
.endc
.end
