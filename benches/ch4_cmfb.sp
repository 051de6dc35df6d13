Nelba channel common-mode loop gain, both cores
* ==============================================================================
* ch4_cmfb.sp : common-mode loops of both cores, broken at bp and lp
* ==============================================================================

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/benches/bench.inc

* ------------------------------------------------------------------------------
* Channel's bias and cores, sense inputs brought out
* ------------------------------------------------------------------------------
* Wired as in spice/nelba_ch4.spice, with the control levels of the include,
* for the reason given in benches/ch4_ac.sp, except that each core's sense
* inputs are separate nodes, so that the loops can be broken there.

Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd 0                           nelba_bias
Xcore1 inp inn midp midn lp1p lp1n s1bpp s1bpn s1lpp s1lpn vcm vbp vbn vgb u1 u2 u34
+      hold pd vdd 0                                                      nelba_bpf
Xcore2 midp midn outp outn lp2p lp2n s2bpp s2bpn s2lpp s2lpn vcm vbp vbn vgb u1 u2 u34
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

* ------------------------------------------------------------------------------
* Loop breaks at the DDA gates, common-mode injection
* ------------------------------------------------------------------------------
* Every DDA slice senses at a gate, so a series source there breaks the loop
* with no loading error. One node is driven at a time.

V1bpp  s1bpp  midp   dc 0 ac 1
V1bpn  s1bpn  midn   dc 0 ac 1
V1lpp  s1lpp  lp1p   dc 0 ac 0
V1lpn  s1lpn  lp1n   dc 0 ac 0
V2bpp  s2bpp  outp   dc 0 ac 0
V2bpn  s2bpn  outn   dc 0 ac 0
V2lpp  s2lpp  lp2p   dc 0 ac 0
V2lpn  s2lpn  lp2n   dc 0 ac 0

* Newton starts from these levels, as in benches/ac.sp.
.nodeset v(vbn)=0.3 v(midp)={vsup/2} v(midn)={vsup/2} v(lp1p)={vsup/2}
.nodeset v(lp1n)={vsup/2} v(outp)={vsup/2} v(outn)={vsup/2} v(lp2p)={vsup/2}
.nodeset v(lp2n)={vsup/2}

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

* first core, bp
ac dec 50 100 100meg
let t1bp   = -(v(midp) + v(midn)) / (v(s1bpp) + v(s1bpn))
let t1bpdb = db(t1bp)
let t1bpph = 180 / pi * cph(t1bp)
meas ac fu_1bp_hz when t1bpdb=0
meas ac phu_1bp find t1bpph when t1bpdb=0
let pm_1bp_deg = 180 + phu_1bp
print pm_1bp_deg
set pm1bp = "$&pm_1bp_deg"

* first core, lp
alter v1bpp acmag = 0
alter v1bpn acmag = 0
alter v1lpp acmag = 1
alter v1lpn acmag = 1
ac dec 50 100 100meg
let t1lp   = -(v(lp1p) + v(lp1n)) / (v(s1lpp) + v(s1lpn))
let t1lpdb = db(t1lp)
let t1lpph = 180 / pi * cph(t1lp)
meas ac fu_1lp_hz when t1lpdb=0
meas ac phu_1lp find t1lpph when t1lpdb=0
let pm_1lp_deg = 180 + phu_1lp
print pm_1lp_deg
set pm1lp = "$&pm_1lp_deg"

* second core, bp
alter v1lpp acmag = 0
alter v1lpn acmag = 0
alter v2bpp acmag = 1
alter v2bpn acmag = 1
ac dec 50 100 100meg
let t2bp   = -(v(outp) + v(outn)) / (v(s2bpp) + v(s2bpn))
let t2bpdb = db(t2bp)
let t2bpph = 180 / pi * cph(t2bp)
meas ac fu_2bp_hz when t2bpdb=0
meas ac phu_2bp find t2bpph when t2bpdb=0
let pm_2bp_deg = 180 + phu_2bp
print pm_2bp_deg
set pm2bp = "$&pm_2bp_deg"

* second core, lp
alter v2bpp acmag = 0
alter v2bpn acmag = 0
alter v2lpp acmag = 1
alter v2lpn acmag = 1
ac dec 50 100 100meg
let t2lp   = -(v(lp2p) + v(lp2n)) / (v(s2lpp) + v(s2lpn))
let t2lpdb = db(t2lp)
let t2lpph = 180 / pi * cph(t2lp)
meas ac fu_2lp_hz when t2lpdb=0
meas ac phu_2lp find t2lpph when t2lpdb=0
let pm_2lp_deg = 180 + phu_2lp
print pm_2lp_deg

* worst node
* The smallest margin is taken arithmetically, so that a margin that was not
* measured leaves pm_deg unset instead of falling to another node.
let pm_a   = ($pm1bp + $pm1lp - abs($pm1bp - $pm1lp)) / 2
let pm_b   = ($pm2bp + pm_2lp_deg - abs($pm2bp - pm_2lp_deg)) / 2
let pm_deg = (pm_a + pm_b - abs(pm_a - pm_b)) / 2
print pm_deg
.endc
.end
