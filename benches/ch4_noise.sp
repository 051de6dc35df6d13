Nelba channel output noise and dynamic range
* ==============================================================================
* ch4_noise.sp : channel output noise and dynamic range from .noise
* ==============================================================================

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/benches/bench.inc
.param vin_ac = 1

* ------------------------------------------------------------------------------
* Channel's bias and cores
* ------------------------------------------------------------------------------
* Wired as in spice/nelba_ch4.spice, with the control levels of the include,
* for the reason given in benches/ch4_ac.sp.

Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd 0                           nelba_bias
Xcore1 inp inn midp midn lp1p lp1n midp midn lp1p lp1n vcm vbp vbn vgb u1 u2 u34
+      hold pd vdd 0                                                      nelba_bpf
Xcore2 midp midn outp outn lp2p lp2n outp outn lp2p lp2n vcm vbp vbn vgb u1 u2 u34
+      hold pd vdd 0                                                      nelba_bpf

* wiring estimates, 50 fF on each core's bp and lp
Cw1bpp midp   0      50f
Cw1bpn midn   0      50f
Cw1lpp lp1p   0      50f
Cw1lpn lp1n   0      50f
Cw2bpp outp   0      50f
Cw2bpn outn   0      50f
Cw2lpp lp2p   0      50f
Cw2lpn lp2n   0      50f

* Newton starts from these levels, as in benches/ac.sp.
.nodeset v(vbn)=0.3 v(midp)={vsup/2} v(midn)={vsup/2} v(lp1p)={vsup/2} v(lp1n)={vsup/2}
.nodeset v(outp)={vsup/2} v(outn)={vsup/2} v(lp2p)={vsup/2} v(lp2n)={vsup/2}

.control
set num_threads=1
let vsupply = @vdd[dc]
set vsupply = "$&vsupply"

op
let decoded = 1 + v(u2) / $vsupply + 2 * v(u34) / $vsupply
let count_error = 1
let count_error = abs(decoded - v(count))
if count_error > 0.1
  echo "selects do not match the requested count"
  quit
end
let count_checked = v(count)
print count_checked

* Where Newton, gmin and source stepping fail, ngspice falls back on a
* transient start, which has ended away from the operating point (both
* cores' outputs 0.2 V under vcm), so the bench stops unless both cores sit
* at vcm.
let mid_error = abs((v(midp) + v(midn)) / 2 - v(vcm))
let out_error = abs((v(outp) + v(outn)) / 2 - v(vcm))
let op_cm_error_mv = 1000
let op_cm_error_mv = 1000 * (mid_error + out_error + abs(mid_error - out_error)) / 2
print op_cm_error_mv
if op_cm_error_mv > 10
  echo "no operating point: a core's common mode is off vcm"
  quit
end

noise v(outp, outn) vsp dec 20 10 20k 1
setplot noise2
let vn_uv = 1e6 * onoise_total
let dr_db = 20 * log10(0.0707 / onoise_total)
print vn_uv dr_db

* spectrum, 20 points a decade from 10 Hz
setplot noise1
let vn_10hz_nv  = 1e9 * onoise_spectrum[0]
let vn_100hz_nv = 1e9 * onoise_spectrum[20]
let vn_1khz_nv  = 1e9 * onoise_spectrum[40]
let vn_10khz_nv = 1e9 * onoise_spectrum[60]
print vn_10hz_nv vn_100hz_nv vn_1khz_nv vn_10khz_nv
.endc
.end
