Nelba output offset at one unit, inputs at vcm
* ==============================================================================
* offset.sp : differential output offset and output common-mode error
* ==============================================================================

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/benches/bench.inc
.include $ROOT/benches/wires.inc

* Same starting levels as the ac bench, which needed them at slow.
.nodeset v(vbn)=0.3 v(outp)={vsup/2} v(outn)={vsup/2} v(lpp)={vsup/2} v(lpn)={vsup/2}

* ------------------------------------------------------------------------------
* Filter core and bias
* ------------------------------------------------------------------------------
Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd 0                          nelba_bias
Xcore  inp inn outp outn lpp lpn outp outn lpp lpn vcm vbp vbn vgb u1 u2 u34
+      hold pd vdd 0                                            nelba_bpf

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

* A failed operating point leaves no node voltages, so the lets below stop
* the run. vcm under 0.3 V means that the bias block never started.
let out_offset_mv   = 1000 * (v(outp) - v(outn))
let out_cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let vcm_v           = v(vcm)
if vcm_v < 0.3
  echo "no operating point: vcm below 0.3 V"
  quit 1
end
print out_offset_mv out_cm_error_mv vcm_v
.endc
.end
