* wake.sp : enable to settled output common mode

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
save v(ocm) v(rdy) v(vcm) v(xdut.vbp) v(xdut.vbn) v(xdut.vgb) v(en) v(vdd) v(xdut.rst_n) v(xdut.vddl) v(count) v(xdut.u2) v(xdut.u34)
tran 0.2u 500u 0 0.5u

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

* settled levels at the end, then the last exit from a band about each
let last    = length(ocm) - 1
let ocm_end = ocm[last]
let vbp_end = v(xdut.vbp)[last]
let vbn_end = v(xdut.vbn)[last]
let vgb_end = v(xdut.vgb)[last]
let ocm_err = abs(ocm - ocm_end)
let vbp_err = abs(v(xdut.vbp) - vbp_end) / abs(vbp_end)
let vbn_err = abs(v(xdut.vbn) - vbn_end) / abs(vbn_end)
let vgb_err = abs(v(xdut.vgb) - vgb_end) / abs(vgb_end)
meas tran t_ocm  when ocm_err=0.01 cross=last

* A band about the last sample means settling only if the output is still
* over the last 50 us.
meas tran ocm_tail_hi max v(ocm) from=450u to=500u
meas tran ocm_tail_lo min v(ocm) from=450u to=500u
let ocm_tail_mv = 1000 * (ocm_tail_hi - ocm_tail_lo)
meas tran t_vbp  when vbp_err=0.01 cross=last
meas tran t_vbn  when vbn_err=0.01 cross=last
meas tran t_vgb  when vgb_err=0.01 cross=last

* power domain: reset delay, first entry of vddl into 1 % of vdd, release
let en_rel   = v(en) / v(vdd)
let rst_rel  = v(xdut.rst_n) / v(vdd)
let rdy_rel  = v(rdy) / v(vdd)
let vddl_err = (v(vdd) - v(xdut.vddl)) / v(vdd)
meas tran t_en   when en_rel=0.5 rise=1
meas tran t_rst  when rst_rel=0.5 rise=1
meas tran t_vddl when vddl_err=0.01 fall=1
meas tran t_rdy  when rdy_rel=0.5 rise=1

let t_wake_us   = 1e6 * (t_ocm - t_en)
let t_vbp_us    = 1e6 * (t_vbp - t_en)
let t_vbn_us    = 1e6 * (t_vbn - t_en)
let t_vgb_us    = 1e6 * (t_vgb - t_en)
let t_rst_us    = 1e6 * (t_rst - t_en)
let t_vddl_us   = 1e6 * (t_vddl - t_en)
let t_rdy_us    = 1e6 * (t_rdy - t_en)
let ocm_end_v   = ocm_end
let ocm_vcm_mv  = 1000 * (ocm_end - v(vcm)[last])
print t_vbp_us t_vbn_us t_vgb_us t_rst_us t_vddl_us t_rdy_us ocm_end_v ocm_vcm_mv ocm_tail_mv
if ocm_tail_mv < 1
  print t_wake_us
else
  echo "output common mode still moving at the end"
end
.endc
.end
