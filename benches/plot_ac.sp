* plot_ac.sp : band-pass response at one, two and four units, for the datasheet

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
let vsupply = v(vdd)
set vsupply = "$&vsupply"

* one unit
ac dec 50 100 20k
let h         = v(outp) - v(outn)
let gain_db   = db(h)
let phase_deg = 180 / pi * vp(h)
meas ac f0_1u_hz when phase_deg=0
meas ac gpk_1u_db max gain_db
wrdata plot_ac_1u.dat gain_db phase_deg

* two units
alter vcu2 dc = $vsupply
op
ac dec 50 100 20k
let h         = v(outp) - v(outn)
let gain_db   = db(h)
let phase_deg = 180 / pi * vp(h)
meas ac f0_2u_hz when phase_deg=0
meas ac gpk_2u_db max gain_db
wrdata plot_ac_2u.dat gain_db phase_deg

* four units
alter vcu34 dc = $vsupply
op
ac dec 50 100 20k
let h         = v(outp) - v(outn)
let gain_db   = db(h)
let phase_deg = 180 / pi * vp(h)
meas ac f0_4u_hz when phase_deg=0
meas ac gpk_4u_db max gain_db
wrdata plot_ac_4u.dat gain_db phase_deg
.endc
.end
