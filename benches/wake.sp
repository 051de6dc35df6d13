* wake.sp : enable to settled output common mode

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_top.spice
* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
.param vsup  = {vdd}
.param tclk  = 30.5176u
.param ten   = {5u + 2 * tclk + 1u}
.param tend  = 500u
Vdd    vdd    0      {vsup}
* PTAT reference, 100 nA at 27 C, delivered by a kit PMOS mirror from vdd as
* the chip's reference would be; its diode sits on a supply of its own
Vrs    vrs    0      {vsup}
Bref   pgr    0      I = 100n * (temper + 273.15) / 300.15
XPr1   pgr    pgr    vrs    vrs    sg13_lv_pmos w=2u l=8u
XPr2   ibias  pgr    vdd    vdd    sg13_lv_pmos w=2u l=8u

* ------------------------------------------------------------------------------
* Clock, enable and unit count, with 10 ns edges through 1 kohm
* The clock starts low for 5 us so that the clock gate latch settles open
* to en before the first edge.
* ------------------------------------------------------------------------------
Vclk   clks   0      pulse(0 {vsup} 5u 10n 10n {tclk / 2 - 10n} {tclk})
Ven    ens    0      pwl(0 0 {ten} 0 {ten + 10n} {vsup})
Vu0    u0s    0      {(units == 2) ? vsup : 0}
Vu1    u1s    0      {(units == 4) ? vsup : 0}
Rclk   clks   clk    1k
Ren    ens    en     1k
Ru0    u0s    units0 1k
Ru1    u1s    units1 1k

* ------------------------------------------------------------------------------
* Driving stage, referred to the macro's vcm
* ------------------------------------------------------------------------------
Ecmi   vcmbuf 0      vcm    0      1
Rsp    vcmbuf inp    10k
Rsn    vcmbuf inn    10k

* ------------------------------------------------------------------------------
* Macro, next section's input as load
* ------------------------------------------------------------------------------
Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_top
XCp    outp   0      cap_cmim w=25.8u l=25.8u
XCn    outn   0      cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Output common mode
* ------------------------------------------------------------------------------
Bocm   ocm    0      V = (v(outp) + v(outn)) / 2

.control
set num_threads=1
save v(ocm) v(rdy) v(vcm) v(xdut.vbp) v(xdut.vbn) v(xdut.vgb) v(en)
tran 0.2u 500u 0 0.5u

* settled levels at the end, then the last exit from a band about each
let last    = length(ocm) - 1
let ocm_end = ocm[last]
let vbp_end = v(xdut.vbp)[last]
let vbn_end = v(xdut.vbn)[last]
let vgb_end = v(xdut.vgb)[last]
let ocm_err = abs(ocm - ocm_end)
let vbp_err = abs(v(xdut.vbp) - vbp_end) / abs(vbp_end)
let vbn_err = abs(v(xdut.vbn) - vbn_end) / abs(vbn_end)
let vgb_err = abs(v(xdut.vgb) - vgb_end) / abs(vgb_end)
meas tran t_en   when v(en)=0.5 cross=1
meas tran t_ocm  when ocm_err=0.01 cross=last
meas tran t_vbp  when vbp_err=0.01 cross=last
meas tran t_vbn  when vbn_err=0.01 cross=last
meas tran t_vgb  when vgb_err=0.01 cross=last
meas tran t_rdy  when v(rdy)=0.5 cross=1
let t_wake_us   = 1e6 * (t_ocm - t_en)
let t_vbp_us    = 1e6 * (t_vbp - t_en)
let t_vbn_us    = 1e6 * (t_vbn - t_en)
let t_vgb_us    = 1e6 * (t_vgb - t_en)
let t_rdy_us    = 1e6 * (t_rdy - t_en)
let ocm_end_v   = ocm_end
let ocm_vcm_mv  = 1000 * (ocm_end - v(vcm)[last])
print t_wake_us t_vbp_us t_vbn_us t_vgb_us t_rdy_us ocm_end_v ocm_vcm_mv
.endc
.end
