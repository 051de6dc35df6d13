* noise.sp : output noise and dynamic range from .noise

.include $ROOT/spice/nelba_bpf.spice
* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
.param vsup = {vdd}
Vdd    vdd    0      {vsup}
* PTAT reference, 100 nA at 27 C, delivered by a kit PMOS mirror from vdd as
* the chip's reference would be; its diode sits on a supply of its own
Vrs    vrs    0      {vsup}
Bref   pgr    0      I = 100n * (temper + 273.15) / 300.15
XPr1   pgr    pgr    vrs    vrs    sg13_lv_pmos w=2u l=8u
XPr2   ibias  pgr    vdd    vdd    sg13_lv_pmos w=2u l=8u

* ------------------------------------------------------------------------------
* Control levels, as the logic holds them while running
* ------------------------------------------------------------------------------
Vpd    pds    0      0
Vhold  holds  0      0
Vu2    u2s    0      {(units > 1) ? vsup : 0}
Vu34   u34s   0      {(units > 2) ? vsup : 0}
Rpd    pds    pd     1k
Rhold  holds  hold   1k
Ru2    u2s    u2     1k
Ru34   u34s   u34    1k

* ------------------------------------------------------------------------------
* Driving stage, referred to the macro's vcm
* ------------------------------------------------------------------------------
Ecmi   vcmbuf 0      vcm    0      1
Vsp    sp     vcmbuf dc 0 ac  0.5
Vsn    sn     vcmbuf dc 0 ac -0.5
Rsp    sp     inp    10k
Rsn    sn     inn    10k

* ------------------------------------------------------------------------------
* Macro core and bias, next section's input as load
* ------------------------------------------------------------------------------
Xbias  ibias pd vbp vbn vgb vcm vdd 0                          nelba_bias
Xcore  inp inn outp outn lpp lpn outp outn lpp lpn vcm vbp vbn vgb u2 u34
+      hold pd vdd 0                                            nelba_bpf
XCp    outp   0      cap_cmim w=25.8u l=25.8u
XCn    outn   0      cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
op
noise v(outp, outn) vsp dec 20 10 20k
setplot noise2
let vn_uv = 1e6 * onoise_total
let dr_db = 20 * log10(0.0707 / onoise_total)
print vn_uv dr_db

* spectrum, 20 points a decade from 10 Hz
setplot noise1
let vn_10hz_nv  = 1e9 * onoise_spectrum[0]
let vn_100hz_nv = 1e9 * onoise_spectrum[20]
let vn_1khz_nv  = 1e9 * onoise_spectrum[40]
let vn_10khz_nv = 1e9 * onoise_spectrum[60]
print vn_10hz_nv vn_100hz_nv vn_1khz_nv vn_10khz_nv
.endc
.end
