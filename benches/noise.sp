* noise.sp : output noise and dynamic range from .noise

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
noise v(outp, outn) vsp dec 20 10 20k 1
setplot noise2
let vn_uv = 1e6 * onoise_total
let dr_db = 20 * log10(0.0707 / onoise_total)
print vn_uv dr_db

* every source's integrated noise, for the contributors' ranking
print all > noise2.txt

* spectrum, 20 points a decade from 10 Hz
setplot noise1
let vn_10hz_nv  = 1e9 * onoise_spectrum[0]
let vn_100hz_nv = 1e9 * onoise_spectrum[20]
let vn_1khz_nv  = 1e9 * onoise_spectrum[40]
let vn_10khz_nv = 1e9 * onoise_spectrum[60]
print vn_10hz_nv vn_100hz_nv vn_1khz_nv vn_10khz_nv
.endc
.end
