* ac.sp : centre frequency, gain and Q at one, three and four units

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/benches/bench.inc
.include $ROOT/benches/wires.inc
.param vin_ac = 1

* Newton starts from these levels. Without them the operating point failed
* at two of twenty mismatch samples at slow (NaN after gmin and source
* stepping), and with them both converged to the levels of their neighbours.
* A nodeset is released once the first solution is found, so it does not
* move the result.
.nodeset v(vbn)=0.3 v(outp)={vsup/2} v(outn)={vsup/2} v(lpp)={vsup/2} v(lpn)={vsup/2}

* ------------------------------------------------------------------------------
* Filter core and bias
* ------------------------------------------------------------------------------
Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd 0                          nelba_bias
Xcore  inp inn outp outn lpp lpn outp outn lpp lpn vcm vbp vbn vgb u1 u2 u34
+      hold pd vdd 0                                            nelba_bpf


.control
set num_threads=1
let vsupply = @vdd[dc]
set vsupply = "$&vsupply"
print vsupply

* one unit
* Each analysis finds its own operating point, which takes most of a run, so
* the deck runs no operating point of its own. The selects are checked at
* their sources, which reach the core's select gates through 1 kohm and
* carry no current; alter is silent on a device that does not exist, so a
* check after each alter also shows that it took effect. A check that cannot
* read a source leaves its count at 0.
let selected_1u = 0
let selected_1u = 1 + (@vcu2[dc] gt $vsupply / 2) + 2 * (@vcu34[dc] gt $vsupply / 2)
print selected_1u
if selected_1u ne 1
  echo "one unit not selected"
  quit
end
ac dec 100 100 30k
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
alter vcu2 dc = $vsupply
alter vcu34 dc = $vsupply
let selected_4u = 0
let selected_4u = 1 + (@vcu2[dc] gt $vsupply / 2) + 2 * (@vcu34[dc] gt $vsupply / 2)
print selected_4u
if selected_4u ne 4
  echo "four units not selected"
  quit
end
ac dec 100 100 30k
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

* three units, 1, 3 and 4
alter vcu2 dc = 0
let selected_3u = 0
let selected_3u = 1 + (@vcu2[dc] gt $vsupply / 2) + 2 * (@vcu34[dc] gt $vsupply / 2)
print selected_3u
if selected_3u ne 3
  echo "three units not selected"
  quit
end
ac dec 100 100 30k
let h3   = v(outp) - v(outn)
let hdb3 = db(h3)
let ph3  = 180 / pi * vp(h3)
meas ac f0_3u_hz when ph3=0
meas ac gpk_3u_db max hdb3
let g33 = gpk_3u_db - 3.0103
meas ac flo_3u_hz when hdb3=g33 cross=1
meas ac fhi_3u_hz when hdb3=g33 cross=2
let q_3u = f0_3u_hz / (fhi_3u_hz - flo_3u_hz)
print q_3u
let f0_ratio_3u = f0_3u_hz / $f0_1u
print f0_ratio_3u
.endc
.end
