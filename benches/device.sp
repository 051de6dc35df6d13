* device.sp : bulk-driven pair figures of one transconductor unit

.include $ROOT/benches/bench.inc
.param vin_pk = 0.1

Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd 0                          nelba_bias

* ------------------------------------------------------------------------------
* One unit at 100 mV peak differential, outputs swung as in the filter
* ------------------------------------------------------------------------------
* The outputs are held by sources that follow each input, as at bp, so that
* the source-drain voltage is seen at peak swing. The output current is read
* by ammeters between the unit and those sources.
Eop    outp   0      sp     0      1
Eon    outn   0      sn     0      1
Vaop   outp   gop    0
Vaon   outn   gon    0
Xgm    inp inn gop gon gop gon vcm vbp vbn vgb vdd 0 0 vdd 0    nelba_gm

* ------------------------------------------------------------------------------
* Probe devices
* ------------------------------------------------------------------------------
* Extraction renumbers the cell's devices, so copies of a pair bottom and of
* a drain switch are set by alter to the terminal voltages that the operating
* point gives the drawn ones, and report their figures. Units 2 to 4 are off.
Vqpd   qpd    0      0
Vqpg   qpg    0      0
Vqps   qps    0      0
Vqpb   qpb    0      0
XQp    qpd    qpg    qps    qpb    sg13_lv_pmos w=6u l=12u
Vqnd   qnd    0      0
Vqns   qns    0      0
XQn    qnd    0      qns    0      sg13_lv_nmos w=1u l=0.5u

* ------------------------------------------------------------------------------
* Demodulators of the differential output current, measurement only
* ------------------------------------------------------------------------------
Bc1    c1  0  V = (i(vaop) - i(vaon)) * 1e6 * cos(2 * pi * 1k * time)
Bs1    s1  0  V = (i(vaop) - i(vaon)) * 1e6 * sin(2 * pi * 1k * time)
Bc3    c3  0  V = (i(vaop) - i(vaon)) * 1e6 * cos(2 * pi * 3k * time)
Bs3    s3  0  V = (i(vaop) - i(vaon)) * 1e6 * sin(2 * pi * 3k * time)
Bvsd1  vsd1 0 V = v(xgm.x1.src) - v(xgm.x1.d1)
Bvsd2  vsd2 0 V = v(xgm.x1.src) - v(xgm.x1.d2)

.control
set num_threads=1
op
let vfb_v  = v(xgm.x1.src) - v(vcm)
let tail_v = v(vdd) - v(xgm.x1.src)
print vfb_v tail_v

* terminal voltages of the pair bottom of unit 1 (on) and unit 2 (off)
let on_d  = v(xgm.x1.m1)
let on_s  = v(xgm.x1.src)
let off_d = v(xgm.x2.m1)
let off_s = v(xgm.x2.src)
let sw_d  = v(xgm.x2.d1)
let gate  = v(vgb)
let well  = v(inp)
let out   = v(gon)
set on_d = "$&on_d"
set on_s = "$&on_s"
set off_d = "$&off_d"
set off_s = "$&off_s"
set sw_d = "$&sw_d"
set gate = "$&gate"
set well = "$&well"
set out = "$&out"

* on unit
alter vqpd dc = $on_d
alter vqpg dc = $gate
alter vqps dc = $on_s
alter vqpb dc = $well
alter vqnd dc = $sw_d
alter vqns dc = $out
op
let id  = @n.xqp.nsg13_lv_pmos[ids]
let gmb = @n.xqp.nsg13_lv_pmos[gmb]
let gm  = @n.xqp.nsg13_lv_pmos[gm]
let id_na   = 1e9 * id
let gmb_id  = gmb / id
let n_slope = 1 + gmb / gm
let i_offsw_pa = 1e12 * abs(i(vqns))
print id_na gmb_id n_slope i_offsw_pa
set id_na = "$&id_na"

* off unit against the on unit
alter vqpd dc = $off_d
alter vqps dc = $off_s
op
let i_off_pa = 1e12 * abs(@n.xqp.nsg13_lv_pmos[ids])
let off_on_ppm = 1e3 * i_off_pa / $id_na
print i_off_pa off_on_ppm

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
