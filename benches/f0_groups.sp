* f0_groups.sp : centre frequency at one unit, for the mismatch groups

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/benches/bench.inc
.include $ROOT/benches/wires.inc
.param vin_ac = 1

* Newton's starting levels, as in the ac deck, where they keep the operating
* point of every mismatch sample found. They do not move the result.
.nodeset v(vbn)=0.3 v(outp)={vsup/2} v(outn)={vsup/2} v(lpp)={vsup/2} v(lpn)={vsup/2}

* ------------------------------------------------------------------------------
* Filter core and bias
* ------------------------------------------------------------------------------
Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd 0                          nelba_bias
Xcore  inp inn outp outn lpp lpn outp outn lpp lpn vcm vbp vbn vgb u1 u2 u34
+      hold pd vdd 0                                            nelba_bpf

.control
set num_threads=1
* unit selects at their sources, one unit
let units_selected = 0
let units_selected = 1 + (@vcu2[dc] gt @vdd[dc] / 2) + 2 * (@vcu34[dc] gt @vdd[dc] / 2)
print units_selected
if units_selected ne 1
  echo "one unit not selected"
  quit
end

ac dec 100 300 3k
let h  = v(outp) - v(outn)
let ph = 180 / pi * vp(h)
meas ac f0_1u_hz when ph=0
.endc
.end
