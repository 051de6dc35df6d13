* cmfb.sp : common-mode loop gain of the filter core, broken at bp and lp

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/benches/bench.inc
.include $ROOT/benches/wires.inc

* ------------------------------------------------------------------------------
* Filter core and bias
* ------------------------------------------------------------------------------
Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd 0                          nelba_bias
Xcore  inp inn outp outn lpp lpn sbpp sbpn slpp slpn vcm vbp vbn vgb u1 u2 u34
+      hold pd vdd 0                                            nelba_bpf

* ------------------------------------------------------------------------------
* Loop breaks at the DDA gates, common-mode injection
* ------------------------------------------------------------------------------
* Every DDA slice senses at a gate, so a series source there breaks the loop
* with no loading error.
Vibp   sbpp   outp   dc 0 ac 1
Vibn   sbpn   outn   dc 0 ac 1
Vilp   slpp   lpp    dc 0 ac 0
Viln   slpn   lpn    dc 0 ac 0

.control
set num_threads=1
op

* unit selects against the requested count
let units_requested = -1
let units_requested = v(count)
let units_selected = 0
let units_selected = 1 + (v(u2) gt v(vdd) / 2) + 2 * (v(u34) gt v(vdd) / 2)
print units_selected
if abs(units_selected - units_requested) gt 0.5
  echo "unit selects do not match the requested count"
  quit
end

* break at bp
ac dec 50 100 100meg
let tbp  = -(v(outp) + v(outn)) / (v(sbpp) + v(sbpn))
let tbpdb = db(tbp)
let tbpph = 180 / pi * cph(tbp)
meas ac t0_bp_db find tbpdb at=100
meas ac fu_bp_hz when tbpdb=0
meas ac phu_bp find tbpph when tbpdb=0
let pm_bp_deg = 180 + phu_bp
print pm_bp_deg
set pmbp = "$&pm_bp_deg"

* break at lp
alter vibp acmag = 0
alter vibn acmag = 0
alter vilp acmag = 1
alter viln acmag = 1
ac dec 50 100 100meg
let tlp  = -(v(lpp) + v(lpn)) / (v(slpp) + v(slpn))
let tlpdb = db(tlp)
let tlpph = 180 / pi * cph(tlp)
meas ac t0_lp_db find tlpdb at=100
meas ac fu_lp_hz when tlpdb=0
meas ac phu_lp find tlpph when tlpdb=0
let pm_lp_deg = 180 + phu_lp
print pm_lp_deg

* worse node
* The smaller margin is taken arithmetically, so that a margin that was not
* measured leaves pm_deg unset instead of falling to the other node.
let pm_deg = ($pmbp + pm_lp_deg - abs($pmbp - pm_lp_deg)) / 2
if pm_lp_deg < $pmbp
  echo "worse node: lp"
else
  echo "worse node: bp"
end
print pm_deg
.endc
.end
