* ac.sp : centre frequency, gain and Q at one and four units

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
Vu2    u2s    0      0
Vu34   u34s   0      0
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
print v(outp) v(outn) v(vcm) v(vgb)

* channel currents of an off unit against an on unit, damping transconductor
let i_on_na    = 1e9 * @n.xcore.xdamp.x1.xm1b.nsg13_lv_pmos[ids]
let i_off_pa   = 1e12 * abs(@n.xcore.xdamp.x2.xm1b.nsg13_lv_pmos[ids])
let i_offsw_pa = 1e12 * abs(@n.xcore.xdamp.x2.xmsn1.nsg13_lv_nmos[ids])
print i_on_na i_off_pa i_offsw_pa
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
alter vu2 dc = $vsupply
alter vu34 dc = $vsupply
op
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
