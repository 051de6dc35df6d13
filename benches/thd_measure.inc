* ==============================================================================
* thd_measure.inc : harmonics and gain of bp at 1 kHz over two periods
* ==============================================================================
* The deck sets vin_pk and tin, includes bench.inc and places the macro.

* ------------------------------------------------------------------------------
* Harmonic demodulators, measurement only
* ------------------------------------------------------------------------------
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

.control
set num_threads=1
save v(outp) v(outn) v(c1) v(s1) v(c2) v(s2) v(c3) v(s3) v(c4) v(s4) v(c5) v(s5) v(ci) v(si) v(count) v(xdut.u2) v(xdut.u34) v(vdd)
tran 1u 4.5m 0 2u

* unit selects at the end against the requested count
let last_point = length(v(count)) - 1
let units_requested = -1
let units_requested = v(count)[last_point]
let units_selected = 0
let units_selected = 1 + (v(xdut.u2)[last_point] gt v(vdd)[last_point] / 2) + 2 * (v(xdut.u34)[last_point] gt v(vdd)[last_point] / 2)
print units_selected
if abs(units_selected - units_requested) gt 0.5
  echo "unit selects do not match the requested count"
  quit
end

* two whole periods after the filter has settled
meas tran ic1 integ v(c1) from=2.5m to=4.5m
meas tran is1 integ v(s1) from=2.5m to=4.5m
meas tran ic2 integ v(c2) from=2.5m to=4.5m
meas tran is2 integ v(s2) from=2.5m to=4.5m
meas tran ic3 integ v(c3) from=2.5m to=4.5m
meas tran is3 integ v(s3) from=2.5m to=4.5m
meas tran ic4 integ v(c4) from=2.5m to=4.5m
meas tran is4 integ v(s4) from=2.5m to=4.5m
meas tran ic5 integ v(c5) from=2.5m to=4.5m
meas tran is5 integ v(s5) from=2.5m to=4.5m
meas tran ici integ v(ci) from=2.5m to=4.5m
meas tran isi integ v(si) from=2.5m to=4.5m

let a1 = sqrt(ic1^2 + is1^2) / 1m
let a2 = sqrt(ic2^2 + is2^2) / 1m
let a3 = sqrt(ic3^2 + is3^2) / 1m
let a4 = sqrt(ic4^2 + is4^2) / 1m
let a5 = sqrt(ic5^2 + is5^2) / 1m
let ain = sqrt(ici^2 + isi^2) / 1m
let out_peak_mv = 1000 * a1
let hd2_db = 20 * log10(a2 / a1)
let hd3_db = 20 * log10(a3 / a1)
let thd_db = 10 * log10((a2^2 + a3^2 + a4^2 + a5^2) / a1^2)
let gain_db = 20 * log10(a1 / ain)
print out_peak_mv hd2_db hd3_db thd_db gain_db
.endc
