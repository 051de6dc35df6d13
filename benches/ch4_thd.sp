Nelba channel distortion at 1 kHz, 200 mVpp, from power-down
* ==============================================================================
* ch4_thd.sp : channel harmonics and gain at 1 kHz, 200 mVpp
* ==============================================================================

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_ch4.spice
.include $ROOT/benches/bench.inc
.param vin_pk = 0.1
.param tin    = 150u

* The tone starts once the channel is awake, so that no input well is driven
* below the substrate while vcm is still at vss.

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_ch4

* wiring estimates, 50 fF on each core's bp and lp
Cw1bpp xdut.midp 0      50f
Cw1bpn xdut.midn 0      50f
Cw1lpp xdut.lp1p 0      50f
Cw1lpn xdut.lp1n 0      50f
Cw2bpp outp      0      50f
Cw2bpn outn      0      50f
Cw2lpp xdut.lp2p 0      50f
Cw2lpn xdut.lp2n 0      50f

* ------------------------------------------------------------------------------
* Harmonic demodulators, measurement only
* ------------------------------------------------------------------------------
* benches/thd_measure.inc integrates from 2.5 to 4.5 ms. The two sections'
* equal poles make the start transient decay as t exp(-pi f0 t), still about
* 2 % at 2.5 ms at the slow corner, so the channel integrates the two periods
* from 4.5 to 6.5 ms and prints the earlier window's THD beside it.

Bc1    c1  0  V = (v(outp) - v(outn)) * cos(2 * pi * 1k * time)
Bs1    s1  0  V = (v(outp) - v(outn)) * sin(2 * pi * 1k * time)
Bc2    c2  0  V = (v(outp) - v(outn)) * cos(2 * pi * 2k * time)
Bs2    s2  0  V = (v(outp) - v(outn)) * sin(2 * pi * 2k * time)
Bc3    c3  0  V = (v(outp) - v(outn)) * cos(2 * pi * 3k * time)
Bs3    s3  0  V = (v(outp) - v(outn)) * sin(2 * pi * 3k * time)
Bc4    c4  0  V = (v(outp) - v(outn)) * cos(2 * pi * 4k * time)
Bs4    s4  0  V = (v(outp) - v(outn)) * sin(2 * pi * 4k * time)
Bc5    c5  0  V = (v(outp) - v(outn)) * cos(2 * pi * 5k * time)
Bs5    s5  0  V = (v(outp) - v(outn)) * sin(2 * pi * 5k * time)
Bci    ci  0  V = (v(inp) - v(inn)) * cos(2 * pi * 1k * time)
Bsi    si  0  V = (v(inp) - v(inn)) * sin(2 * pi * 1k * time)
Bmcm   mcm 0  V = (v(xdut.midp) + v(xdut.midn)) / 2 - v(vcm)

.control
set num_threads=1
save v(c1) v(s1) v(c2) v(s2) v(c3) v(s3) v(c4) v(s4) v(c5) v(s5) v(ci) v(si) v(mcm)
+    v(vdd) v(rdy) v(count) v(xdut.u2) v(xdut.u34) v(xdut.hold)
tran 1u 6.5m 0 2u

* ------------------------------------------------------------------------------
* Unit count at the end
* ------------------------------------------------------------------------------

let last    = length(v(vdd)) - 1
let vsupply = v(vdd)[last]
let ready   = v(rdy)[last] / vsupply - v(xdut.hold)[last] / vsupply
let decoded = 1 + v(xdut.u2)[last] / vsupply + 2 * v(xdut.u34)[last] / vsupply
let count_error = 1
let count_error = abs(decoded - v(count)[last])
if ready < 0.9
  echo "the channel is not running at the end"
  quit
end
if count_error > 0.1
  echo "decoded selects do not match the requested count"
  quit
end
let count_checked = v(count)[last]
print count_checked

* ------------------------------------------------------------------------------
* Harmonics over two periods from 4.5 ms
* ------------------------------------------------------------------------------

meas tran ic1 integ v(c1) from=4.5m to=6.5m
meas tran is1 integ v(s1) from=4.5m to=6.5m
meas tran ic2 integ v(c2) from=4.5m to=6.5m
meas tran is2 integ v(s2) from=4.5m to=6.5m
meas tran ic3 integ v(c3) from=4.5m to=6.5m
meas tran is3 integ v(s3) from=4.5m to=6.5m
meas tran ic4 integ v(c4) from=4.5m to=6.5m
meas tran is4 integ v(s4) from=4.5m to=6.5m
meas tran ic5 integ v(c5) from=4.5m to=6.5m
meas tran is5 integ v(s5) from=4.5m to=6.5m
meas tran ici integ v(ci) from=4.5m to=6.5m
meas tran isi integ v(si) from=4.5m to=6.5m

let a1  = sqrt(ic1^2 + is1^2) / 1m
let a2  = sqrt(ic2^2 + is2^2) / 1m
let a3  = sqrt(ic3^2 + is3^2) / 1m
let a4  = sqrt(ic4^2 + is4^2) / 1m
let a5  = sqrt(ic5^2 + is5^2) / 1m
let ain = sqrt(ici^2 + isi^2) / 1m
let out_peak_mv = 1000 * a1
let hd2_db  = 20 * log10(a2 / a1)
let hd3_db  = 20 * log10(a3 / a1)
let thd_db  = 10 * log10((a2^2 + a3^2 + a4^2 + a5^2) / a1^2)
let gain_db = 20 * log10(a1 / ain)
print out_peak_mv hd2_db hd3_db thd_db gain_db

* second core's input common mode under the tone
meas tran mid_cm_tone avg v(mcm) from=4.5m to=6.5m
let mid_cm_tone_mv = 1000 * mid_cm_tone
print mid_cm_tone_mv

* ------------------------------------------------------------------------------
* Same harmonics over the earlier window, for the start transient
* ------------------------------------------------------------------------------

meas tran jc1 integ v(c1) from=2.5m to=4.5m
meas tran js1 integ v(s1) from=2.5m to=4.5m
meas tran jc2 integ v(c2) from=2.5m to=4.5m
meas tran js2 integ v(s2) from=2.5m to=4.5m
meas tran jc3 integ v(c3) from=2.5m to=4.5m
meas tran js3 integ v(s3) from=2.5m to=4.5m
meas tran jc4 integ v(c4) from=2.5m to=4.5m
meas tran js4 integ v(s4) from=2.5m to=4.5m
meas tran jc5 integ v(c5) from=2.5m to=4.5m
meas tran js5 integ v(s5) from=2.5m to=4.5m
let b1 = sqrt(jc1^2 + js1^2)
let b2 = sqrt(jc2^2 + js2^2)
let b3 = sqrt(jc3^2 + js3^2)
let b4 = sqrt(jc4^2 + js4^2)
let b5 = sqrt(jc5^2 + js5^2)
let thd_early_db = 10 * log10((b2^2 + b3^2 + b4^2 + b5^2) / b1^2)
print thd_early_db
.endc
.end
