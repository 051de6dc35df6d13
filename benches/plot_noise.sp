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
noise v(outp, outn) vsp dec 40 10 20k 1

setplot noise2
let vn_uv = 1e6 * onoise_total
print vn_uv

setplot noise1
let density = onoise_spectrum
wrdata plot_noise.dat density
.endc
.end
