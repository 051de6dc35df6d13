* thd_nodes.sp : harmonics of bp, lp and their common modes at 200 mVpp, 1 kHz

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/benches/bench.inc
.include $ROOT/benches/wires.inc
.param vin_pk = 0.1

* The filter core and bias block run from their operating point, with the
* tone from time zero, so that both integrators and the common-mode loops
* can be watched. The window is two whole periods after the filter has
* settled.

* ------------------------------------------------------------------------------
* Filter core and bias
* ------------------------------------------------------------------------------
Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd 0                          nelba_bias
Xcore  inp inn outp outn lpp lpn outp outn lpp lpn vcm vbp vbn vgb u1 u2 u34
+      hold pd vdd 0                                            nelba_bpf

.control
set num_threads=1
save v(outp) v(outn) v(lpp) v(lpn) v(inp) v(inn) v(count) v(u2) v(u34) v(vdd)
tran 1u 4.5m 0 2u

* unit selects at the end against the requested count
let last_point = length(v(count)) - 1
let units_requested = -1
let units_requested = v(count)[last_point]
let units_selected = 0
let units_selected = 1 + (v(u2)[last_point] gt v(vdd)[last_point] / 2) + 2 * (v(u34)[last_point] gt v(vdd)[last_point] / 2)
print units_selected
if abs(units_selected - units_requested) gt 0.5
  echo "unit selects do not match the requested count"
  quit
end

* differential and common-mode waveforms
let bp  = v(outp) - v(outn)
let lpd = v(lpp) - v(lpn)
let cbp = (v(outp) + v(outn)) / 2
let clp = (v(lpp) + v(lpn)) / 2
let vin = v(inp) - v(inn)

* peak and phase (degrees, of a cosine) of harmonics 1 to 3 of each. The
* last integrals are cleared first, so that a missing waveform leaves its
* figures undefined rather than those of the waveform before.
foreach sig bp lpd cbp clp vin
  foreach h 1 2 3
    unlet wc ws ic is
    let wc = $sig * cos(2 * pi * 1k * $h * time)
    let ws = $sig * sin(2 * pi * 1k * $h * time)
    meas tran ic integ wc from=2.5m to=4.5m
    meas tran is integ ws from=2.5m to=4.5m
    let a_{$sig}_$h = sqrt(ic^2 + is^2) / 1m
    let p_{$sig}_$h = 180 / pi * ph(ic + j(is))
  end
end

let bp_hd3_db = 20 * log10(a_bp_3 / a_bp_1)
let lp_hd3_db = 20 * log10(a_lpd_3 / a_lpd_1)
let gain_db   = 20 * log10(a_bp_1 / a_vin_1)
let cm_bp_2f_mv = 1000 * a_cbp_2
let cm_lp_2f_mv = 1000 * a_clp_2

* lag of the common mode's second harmonic behind -bp^2, which is zero
* where the common mode falls as bp^2 at once
let lag = p_cbp_2 - 2 * p_bp_1 - 180
let cm_bp_lag_deg = lag - 360 * floor((lag + 180) / 360)
print bp_hd3_db lp_hd3_db gain_db cm_bp_2f_mv cm_lp_2f_mv cm_bp_lag_deg
.endc
.end
