Nelba channel response at one and four units
* ==============================================================================
* ch4_ac.sp : channel response and input common mode of the second core
* ==============================================================================

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/benches/bench.inc
.param vin_ac = 1

* ------------------------------------------------------------------------------
* Channel's bias and cores
* ------------------------------------------------------------------------------
* Wired as in spice/nelba_ch4.spice, with the control levels of the include.
* The operating point of the whole channel, and of the single macro, failed
* at two or more units in gmin stepping, source stepping and the transient
* start, while the bias and cores alone converge, so the operating-point
* benches run these blocks as benches/ac.sp runs one core. The logic's decode
* is checked in the transient benches on the whole channel.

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
print vsupply

* ------------------------------------------------------------------------------
* One unit
* ------------------------------------------------------------------------------

op
let decoded = 1 + v(u2) / $vsupply + 2 * v(u34) / $vsupply
let count_error = 1
let count_error = abs(decoded - v(count))
if count_error > 0.1
  echo "selects do not match the requested count"
  quit
end
let count_1u = v(count)
print count_1u

* the second core's input is the first core's output
let mid_cm_1u_mv = 1000 * ((v(midp) + v(midn)) / 2 - v(vcm))
let out_cm_1u_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print mid_cm_1u_mv out_cm_1u_mv
set mid1 = "$&mid_cm_1u_mv"

ac dec 100 100 30k
let h   = v(outp) - v(outn)
let hdb = db(h)
let ph  = 180 / pi * cph(h)
meas ac f0_1u_hz when ph=0 cross=1
meas ac gpk_1u_db max hdb
let m1db = db(v(midp) - v(midn))
meas ac gpk_mid_1u_db max m1db
let g3 = gpk_1u_db - 3.0103
meas ac flo_1u_hz when hdb=g3 cross=1
meas ac fhi_1u_hz when hdb=g3 cross=2
let bw_1u_hz    = fhi_1u_hz - flo_1u_hz
let bw_ratio_1u = bw_1u_hz / f0_1u_hz
print bw_1u_hz bw_ratio_1u
set f0_1u = "$&f0_1u_hz"

* ------------------------------------------------------------------------------
* Four units
* ------------------------------------------------------------------------------
* alter is silent on a device that does not exist, so the selects are
* checked again before the four-unit figures are taken.

alter vcu2 dc = $vsupply
alter vcu34 dc = $vsupply
alter vcount dc = 4
op
let decoded = 1 + v(u2) / $vsupply + 2 * v(u34) / $vsupply
let count_error = 1
let count_error = abs(decoded - v(count))
if count_error > 0.1
  echo "selects do not match the requested count"
  quit
end
if v(count) < 3.9
  echo "four units were not requested"
  quit
end
let count_4u = v(count)
print count_4u

let mid_cm_4u_mv = 1000 * ((v(midp) + v(midn)) / 2 - v(vcm))
let out_cm_4u_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print mid_cm_4u_mv out_cm_4u_mv

* worse of the two counts, sign kept
let mid_cm_err_mv = mid_cm_4u_mv
if abs($mid1) > abs(mid_cm_4u_mv)
  let mid_cm_err_mv = $mid1
end
print mid_cm_err_mv

ac dec 100 100 30k
let h4   = v(outp) - v(outn)
let hdb4 = db(h4)
let ph4  = 180 / pi * cph(h4)
meas ac f0_4u_hz when ph4=0 cross=1
meas ac gpk_4u_db max hdb4
let m4db = db(v(midp) - v(midn))
meas ac gpk_mid_4u_db max m4db
let g34 = gpk_4u_db - 3.0103
meas ac flo_4u_hz when hdb4=g34 cross=1
meas ac fhi_4u_hz when hdb4=g34 cross=2
let bw_4u_hz    = fhi_4u_hz - flo_4u_hz
let bw_ratio_4u = bw_4u_hz / f0_4u_hz
let f0_ratio    = f0_4u_hz / $f0_1u
print bw_4u_hz bw_ratio_4u f0_ratio
.endc
.end
