* plot_noise.sp : output noise spectrum at one unit, for the datasheet

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/benches/bench.inc
.include $ROOT/benches/wires.inc
.param vin_ac = 1

* ------------------------------------------------------------------------------
* Filter core and bias
* ------------------------------------------------------------------------------
Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd 0                          nelba_bias
Xcore  inp inn outp outn lpp lpn outp outn lpp lpn vcm vbp vbn vgb u1 u2 u34
+      hold pd vdd 0                                            nelba_bpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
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
noise v(outp, outn) vsp dec 40 10 20k 1

setplot noise2
let vn_uv = 1e6 * onoise_total
print vn_uv

setplot noise1
let density = onoise_spectrum
wrdata plot_noise.dat density
.endc
.end
