* ac.sp : centre frequency, gain and Q at one and four units

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/benches/bench.inc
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
print v(outp) v(outn) v(vcm) v(vgb)

let vsupply = v(vdd)
set vsupply = "$&vsupply"


* one unit
ac dec 200 100 100k
let h   = v(outp) - v(outn)
let hdb = db(h)
let ph  = 180 / pi * vp(h)
meas ac f0_1u_hz when ph=0
meas ac gpk_1u_db max hdb
let g3 = gpk_1u_db - 3.0103
meas ac flo_1u_hz when hdb=g3 cross=1
meas ac fhi_1u_hz when hdb=g3 cross=2
let q_1u = f0_1u_hz / (fhi_1u_hz - flo_1u_hz)
print q_1u
set f0_1u = "$&f0_1u_hz"

* four units
* alter is silent on a device that does not exist, so the select lines are
* checked before the four-unit figures are taken.
alter vcu2 dc = $vsupply
alter vcu34 dc = $vsupply
op
let selected = 0
let selected = v(u2) / $vsupply + v(u34) / $vsupply
if selected < 1.9
  echo "four units not selected"
  quit
end
ac dec 200 100 100k
let h4   = v(outp) - v(outn)
let hdb4 = db(h4)
let ph4  = 180 / pi * vp(h4)
meas ac f0_4u_hz when ph4=0
meas ac gpk_4u_db max hdb4
let g34 = gpk_4u_db - 3.0103
meas ac flo_4u_hz when hdb4=g34 cross=1
meas ac fhi_4u_hz when hdb4=g34 cross=2
let q_4u = f0_4u_hz / (fhi_4u_hz - flo_4u_hz)
print q_4u
let f0_ratio = f0_4u_hz / $f0_1u
print f0_ratio
.endc
.end
