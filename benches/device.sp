* device.sp : bulk-driven pair figures of one transconductor unit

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
Vpd    pds    0      0
Rpd    pds    pd     1k
Xbias  ibias pd vbp vbn vgb vcm vdd 0                          nelba_bias

* ------------------------------------------------------------------------------
* One unit at 100 mV peak differential, outputs swung as in the filter
* ------------------------------------------------------------------------------
* The outputs are held by sources that follow vcm with the same swing as the
* inputs, as at bp, so that the source-drain voltage is seen at peak swing
* and the output current is measured into the sources.
Ecmi   vcmbuf 0      vcm    0      1
Vsp    sp     vcmbuf sin(0  0.05 1k)
Vsn    sn     vcmbuf sin(0 -0.05 1k)
Rsp    sp     inp    10k
Rsn    sn     inn    10k
Eop    outp   0      sp     0      1
Eon    outn   0      sn     0      1
Xgm    inp inn outp outn outp outn vcm vbp vbn vgb 0 0 vdd 0    nelba_gm

* ------------------------------------------------------------------------------
* Demodulators of the differential output current, measurement only
* ------------------------------------------------------------------------------
Bc1    c1  0  V = (i(eop) - i(eon)) * 1e6 * cos(2 * pi * 1k * time)
Bs1    s1  0  V = (i(eop) - i(eon)) * 1e6 * sin(2 * pi * 1k * time)
Bc3    c3  0  V = (i(eop) - i(eon)) * 1e6 * cos(2 * pi * 3k * time)
Bs3    s3  0  V = (i(eop) - i(eon)) * 1e6 * sin(2 * pi * 3k * time)
Bvsd1  vsd1 0 V = v(xgm.x1.src) - v(xgm.x1.d1)
Bvsd2  vsd2 0 V = v(xgm.x1.src) - v(xgm.x1.d2)

.control
set num_threads=1
op
let id  = @n.xgm.x1.xm1b.nsg13_lv_pmos[ids]
let gmb = @n.xgm.x1.xm1b.nsg13_lv_pmos[gmb]
let gm  = @n.xgm.x1.xm1b.nsg13_lv_pmos[gm]
let id_na   = 1e9 * id
let gmb_id  = gmb / id
let n_slope = 1 + gmb / gm
let vfb_v   = v(xgm.x1.src) - v(vcm)
let tail_v  = v(vdd) - v(xgm.x1.src)
print id_na gmb_id n_slope vfb_v tail_v

tran 1u 4m 0 2u
meas tran ic1 integ v(c1) from=2m to=4m
meas tran is1 integ v(s1) from=2m to=4m
meas tran ic3 integ v(c3) from=2m to=4m
meas tran is3 integ v(s3) from=2m to=4m
meas tran vsd1_min min v(vsd1) from=2m to=4m
meas tran vsd2_min min v(vsd2) from=2m to=4m
let i1 = sqrt(ic1^2 + is1^2)
let i3 = sqrt(ic3^2 + is3^2)
let hd3_pct = 100 * i3 / i1
let gm_unit_ns = 1e6 * i1 / 0.1 / 2
let vsd_peak_v = vsd1_min
if vsd2_min < vsd1_min
  let vsd_peak_v = vsd2_min
end
print hd3_pct gm_unit_ns vsd_peak_v
.endc
.end
