* power.sp : active supply power, reference current counted

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_top.spice
* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
.param vsup  = {vdd}
.param tclk  = 30.5176u
.param ten   = {5u + 2 * tclk + 1u}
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

.control
set num_threads=1
save i(vdd) v(vdd) v(rdy)
tran 0.2u 600u 0 0.5u

* The reference source hangs on vdd, so i(vdd) carries it.
meas tran q_vdd integ i(vdd) from=400u to=600u
let i_avg_ua    = -1e6 * q_vdd / 200u
let p_active_uw = i_avg_ua * v(vdd)[0]
print i_avg_ua p_active_uw
.endc
.end
