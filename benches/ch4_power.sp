Nelba channel active supply power, reference counted
* ==============================================================================
* ch4_power.sp : channel active supply power at four units
* ==============================================================================

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_ch4.spice
.include $ROOT/benches/bench.inc
.param units = 4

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

.control
set num_threads=1
save i(vdd) v(vdd) v(rdy) v(count) v(xdut.u2) v(xdut.u34) v(xdut.hold)
tran 0.2u 600u 0 0.5u

* unit count at the end
let last    = length(v(vdd)) - 1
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

* The reference source hangs on vdd, so i(vdd) carries it.
meas tran q_vdd integ i(vdd) from=400u to=600u
let i_avg_ua    = -1e6 * q_vdd / 200u
let p_active_uw = i_avg_ua * v(vdd)[0]
print i_avg_ua p_active_uw
.endc
.end
