* plot_ac.sp : band-pass response at one to four units, for the datasheet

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
let selected_1u = 0
let selected_1u = 1 + (v(u2) gt $vsupply / 2) + 2 * (v(u34) gt $vsupply / 2)
print selected_1u
if selected_1u ne 1
  echo "1 units not selected"
  quit
end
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
let selected_2u = 0
let selected_2u = 1 + (v(u2) gt $vsupply / 2) + 2 * (v(u34) gt $vsupply / 2)
print selected_2u
if selected_2u ne 2
  echo "2 units not selected"
  quit
end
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
let selected_4u = 0
let selected_4u = 1 + (v(u2) gt $vsupply / 2) + 2 * (v(u34) gt $vsupply / 2)
print selected_4u
if selected_4u ne 4
  echo "4 units not selected"
  quit
end
ac dec 50 100 20k
let h         = v(outp) - v(outn)
let gain_db   = db(h)
let phase_deg = 180 / pi * vp(h)
meas ac f0_4u_hz when phase_deg=0
meas ac gpk_4u_db max gain_db
wrdata plot_ac_4u.dat gain_db phase_deg

* three units
alter vcu2 dc = 0
op
let selected_3u = 0
let selected_3u = 1 + (v(u2) gt $vsupply / 2) + 2 * (v(u34) gt $vsupply / 2)
print selected_3u
if selected_3u ne 3
  echo "3 units not selected"
  quit
end
ac dec 50 100 20k
let h         = v(outp) - v(outn)
let gain_db   = db(h)
let phase_deg = 180 / pi * vp(h)
meas ac f0_3u_hz when phase_deg=0
meas ac gpk_3u_db max gain_db
wrdata plot_ac_3u.dat gain_db phase_deg
.endc
.end
