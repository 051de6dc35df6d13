Nelba channel wake-up to settled output common mode
* ==============================================================================
* ch4_wake.sp : channel enable to settled output common mode
* ==============================================================================

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_ch4.spice
.include $ROOT/benches/bench.inc

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_ch4

* wiring estimates, 50 fF on each core's bp and lp
Cw1bpp xdut.midp 0      50f
Cw1bpn xdut.midn 0      50f
Cw1lpp xdut.lp1p 0      50f
Cw1lpn xdut.lp1n 0      50f
Cw2bpp outp      0      50f
Cw2bpn outn      0      50f
Cw2lpp xdut.lp2p 0      50f
Cw2lpn xdut.lp2n 0      50f

* ------------------------------------------------------------------------------
* Output common mode of each core
* ------------------------------------------------------------------------------

Bocm   ocm    0      V = (v(outp) + v(outn)) / 2
Bmcm   mcm    0      V = (v(xdut.midp) + v(xdut.midn)) / 2

.control
set num_threads=1
save v(ocm) v(mcm) v(rdy) v(vcm) v(en) v(vdd) v(count) v(xdut.u2) v(xdut.u34) v(xdut.hold) v(xdut.vgb)
tran 0.2u 500u 0 0.5u

* ------------------------------------------------------------------------------
* Unit count at the end
* ------------------------------------------------------------------------------

let last    = length(ocm) - 1
let vsupply = v(vdd)[last]
let ready   = v(rdy)[last] / vsupply - v(xdut.hold)[last] / vsupply
let decoded = 1 + v(xdut.u2)[last] / vsupply + 2 * v(xdut.u34)[last] / vsupply
let count_error = 1
let count_error = abs(decoded - v(count)[last])
if ready < 0.9
  echo "the channel is not running at the end"
  quit
end
if count_error > 0.1
  echo "decoded selects do not match the requested count"
  quit
end
let count_checked = v(count)[last]
print count_checked

* ------------------------------------------------------------------------------
* Settling, last exit from a 10 mV band about the final level
* ------------------------------------------------------------------------------

let ocm_end = ocm[last]
let mcm_end = mcm[last]
let vgb_end = v(xdut.vgb)[last]
let ocm_err = abs(ocm - ocm_end)
let mcm_err = abs(mcm - mcm_end)
let vgb_err = abs(v(xdut.vgb) - vgb_end) / abs(vgb_end)
meas tran t_ocm when ocm_err=0.01 cross=last
meas tran t_mcm when mcm_err=0.01 cross=last
meas tran t_vgb when vgb_err=0.01 cross=last

* A band about the last sample means settling only if the output is still
* over the last 50 us.
meas tran ocm_tail_hi max v(ocm) from=450u to=500u
meas tran ocm_tail_lo min v(ocm) from=450u to=500u
let ocm_tail_mv = 1000 * (ocm_tail_hi - ocm_tail_lo)

let en_rel  = v(en) / v(vdd)
let rdy_rel = v(rdy) / v(vdd)
meas tran t_en  when en_rel=0.5 rise=1
meas tran t_rdy when rdy_rel=0.5 rise=1

let t_mid_us    = 1e6 * (t_mcm - t_en)
let t_vgb_us    = 1e6 * (t_vgb - t_en)
let t_rdy_us    = 1e6 * (t_rdy - t_en)
let ocm_vcm_mv  = 1000 * (ocm_end - v(vcm)[last])
let mcm_vcm_mv  = 1000 * (mcm_end - v(vcm)[last])
print t_mid_us t_vgb_us t_rdy_us ocm_vcm_mv mcm_vcm_mv ocm_tail_mv
if ocm_tail_mv < 1
  let t_wake_us = 1e6 * (t_ocm - t_en)
  print t_wake_us
else
  echo "output common mode still moving at the end"
end
.endc
.end
