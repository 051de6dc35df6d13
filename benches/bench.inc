* ==============================================================================
* bench.inc : supply, reference, drive stage, load and control levels
* ==============================================================================
* Every deck includes this file after setting the parameters below that it
* changes. Defaults give a running macro with its inputs at vcm.

.param units     = 1
.param vsup      = {vdd}
.param tclk      = 30.5176u
.param ten       = {5u + 2 * tclk + 1u}
.param ten_fall  = 1
.param ten_again = 2
.param tclk_stop = {5u + 5.75 * tclk}
.param vin_hold  = 0
.param vin_shift = 0
.param vin_ac    = 0
.param vin_pk    = 0
.param fin       = 1k
.param tin       = 0
.param pd_level  = 0
.param hold_level = 0
.param units_t1  = 1
.param units_t2  = 2
.param units_t3  = 3
.param units_t4  = 4
.param units_1   = {units}
.param units_2   = {units}
.param units_3   = {units}
.param units_4   = {units}
.param iref      = 100n

* Unit codes
* A unit count maps to the pins units1, units0 as 1: 00, 2: 01, 4: 10 and
* 3: 11, and to the core's selects as the logic decodes them.
.func pin0(n)  {(n == 2 || n == 3) ? 1 : 0}
.func pin1(n)  {(n == 3 || n == 4) ? 1 : 0}
.func sel2(n)  {(n == 2 || n == 4) ? 1 : 0}
.func sel34(n) {(n >= 3) ? 1 : 0}

* ------------------------------------------------------------------------------
* Supply and PTAT reference
* ------------------------------------------------------------------------------
* iref at 27 C from a kit PMOS mirror on vdd, as the chip's reference
* delivers it. The mirror gate and the pin carry the capacitance of the lines
* that reach them on the chip, so that no node of the bench is a bare gate.

Vdd    vdd    0      {vsup}
Vrs    vrs    0      {vsup}
Xref   iref   vdd    vrs    bench_ref
Viref  iref   ibias  0
Cibias ibias  0      0.5p

* The mirror's diode sits on a supply of its own, so that only the output
* current is drawn from the supply that the deck measures. Its devices carry
* no mismatch (mm_ok=0): the reference's tolerance is the chip's and moves
* f0 by about 0.7 % a percent, so the mismatch rows hold the macro's own share.
.subckt bench_ref out supply diode_supply
Bref   pgr    0      I = iref * (temper + 273.15) / 300.15
XPr1   pgr    pgr    diode_supply diode_supply sg13_lv_pmos w=2u l=8u mm_ok=0
XPr2   out    pgr    supply supply sg13_lv_pmos w=2u l=8u mm_ok=0
Cpgr   pgr    diode_supply 1p
.ends bench_ref

* ------------------------------------------------------------------------------
* Driving stage
* ------------------------------------------------------------------------------
* The previous stage follows the macro's vcm, or holds vin_hold when that is
* set (power-down, where vcm is at vss), and shifts its common mode by
* vin_shift. Each side drives through 10 kohm.
* vin_ac and vin_pk are differential, the AC magnitude and the sine's peak.

Vdrv   vhold  0      {vin_hold + vin_shift}
Ecmi   vcmbuf vhold  vcm    0      {vin_hold > 0 ? 0 : 1}
Vsp    sp     vcmbuf dc 0 ac {vin_ac / 2}  sin(0 {vin_pk / 2}  {fin} {tin})
Vsn    sn     vcmbuf dc 0 ac {-vin_ac / 2} sin(0 {-vin_pk / 2} {fin} {tin})
Rsp    sp     inp    10k
Rsn    sn     inn    10k

* ------------------------------------------------------------------------------
* Load, the next section's input
* ------------------------------------------------------------------------------

XCp    outp   0      cap_cmim w=25.8u l=25.8u
XCn    outn   0      cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Macro pins, 1 ns edges through 1 kohm
* ------------------------------------------------------------------------------
* The clock starts low for 5 us and stops low at tclk_stop, by default after
* its sixth rise, two rises after the latest release of rdy. The logic holds
* its state without clk. With the clock running on, runs at ss, 0.9 V, 0 C
* stopped the solver at the first step of the seventh rise (218.6 us), and
* shifting every edge by 0.5 us or giving 2 ns edges moved the stop away, so
* it was where an edge fell among the solver's time points and not the
* circuit. en rises at ten, and falls at ten_fall and rises again at
* ten_again where a deck sets them. The unit count starts at units and steps
* to units_1 to units_4 at units_t1 to units_t4.
* Edges stay inside the kit cells' 2.5 ns characterised transition, as a
* clock buffer on the chip would drive them.

Vclk   clkr   0      pulse(0 {vsup} 5u 1n 1n {tclk / 2 - 1n} {tclk})
Bclk   clks   0      V = v(clkr) * (time < {tclk_stop} ? 1 : 0)
Ven    ens    0      pwl(0 0 {ten} 0 {ten + 1n} {vsup} {ten_fall} {vsup} {ten_fall + 1n} 0
+                        {ten_again} 0 {ten_again + 1n} {vsup})
Vu0    u0s    0      pwl(0 {pin0(units) * vsup}
+                        {units_t1} {pin0(units) * vsup}   {units_t1 + 1n} {pin0(units_1) * vsup}
+                        {units_t2} {pin0(units_1) * vsup} {units_t2 + 1n} {pin0(units_2) * vsup}
+                        {units_t3} {pin0(units_2) * vsup} {units_t3 + 1n} {pin0(units_3) * vsup}
+                        {units_t4} {pin0(units_3) * vsup} {units_t4 + 1n} {pin0(units_4) * vsup})
Vu1    u1s    0      pwl(0 {pin1(units) * vsup}
+                        {units_t1} {pin1(units) * vsup}   {units_t1 + 1n} {pin1(units_1) * vsup}
+                        {units_t2} {pin1(units_1) * vsup} {units_t2 + 1n} {pin1(units_2) * vsup}
+                        {units_t3} {pin1(units_2) * vsup} {units_t3 + 1n} {pin1(units_3) * vsup}
+                        {units_t4} {pin1(units_3) * vsup} {units_t4 + 1n} {pin1(units_4) * vsup})
Vcount count  0      pwl(0 {units} {units_t1} {units} {units_t1 + 1n} {units_1}
+                        {units_t2} {units_1} {units_t2 + 1n} {units_2}
+                        {units_t3} {units_2} {units_t3 + 1n} {units_3}
+                        {units_t4} {units_3} {units_t4 + 1n} {units_4})
Rclk   clks   clk    1k
Ren    ens    en     1k
Ru0    u0s    units0 1k
Ru1    u1s    units1 1k

* ------------------------------------------------------------------------------
* Core control levels, as the logic and power switch hold them
* ------------------------------------------------------------------------------
* For decks that run the filter core without the macro's logic.

Vpd    pds    0      {pd_level * vsup}
Vhold  holds  0      {hold_level * vsup}
Vcu1   cu1s   0      {(1 - pd_level) * vsup}
Vcu2   cu2s   0      {sel2(units) * vsup}
Vcu34  cu34s  0      {sel34(units) * vsup}
Rpd    pds    pd     1k
Rhold  holds  hold   1k
Rcu1   cu1s   u1     1k
Rcu2   cu2s   u2     1k
Rcu34  cu34s  u34    1k
