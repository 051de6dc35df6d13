Nelba power switch alone, reset delay and logic supply
* ==============================================================================
* pwr.sp : reset delay and vddl settling of the power switch
* ==============================================================================

.param ten = 2u

Vdd    vdd    0      {vdd}

* ------------------------------------------------------------------------------
* en through 1 kohm, 1 ns edge
* ------------------------------------------------------------------------------

Ven    ens    0      pwl(0 0 {ten} 0 {ten + 1n} {vdd})
Ren    ens    en     1k

* ------------------------------------------------------------------------------
* Power switch
* ------------------------------------------------------------------------------

Xdut   en pd u1 vddl rst_n iso logic_hold logic_u2 logic_u34 logic_rdy
+      hold u2 u34 rdy vdd 0                                          nelba_pwr

* ------------------------------------------------------------------------------
* Logic on vddl
* ------------------------------------------------------------------------------
* The logic is in reset while vddl rises, with four units selected: hold,
* u2 and u34 high and rdy low. Its supply current is taken as 100 nA at
* 1 V, above the kit cells' leakage at ff and 70 C, and its cells and
* wiring as 50 fF on vddl. rst_n reaches the two flip-flops' reset pins.

Rlogic vddl   0      10meg
Clogic vddl   0      50f
Crst   rst_n  0      10f
Ehold  logic_hold 0  vddl   0      1
Eu2    logic_u2   0  vddl   0      1
Eu34   logic_u34  0  vddl   0      1
Vrdy   logic_rdy  0  0

* ------------------------------------------------------------------------------
* Loads, gates of the bias block and filter core with their routing
* ------------------------------------------------------------------------------
* pd reaches the bias block and the core's clamps, u1 to u34 the unit
* switches of the four transconductors, hold the core's hold switches, and
* rdy the macro pin.

Cpd    pd     0      100f
Cu1    u1     0      60f
Cu2    u2     0      60f
Cu34   u34    0      120f
Chold  hold   0      20f
Crdy   rdy    0      50f

.control
set num_threads=1
save v(vdd) v(en) v(pd) v(vddl) v(rst_n) v(u34)
tran 1n 40u 0 10n

* en, pd, vddl within 1 % of vdd, rst_n and the isolated u34
let en_rel   = v(en) / v(vdd)
let pd_rel   = v(pd) / v(vdd)
let rst_rel  = v(rst_n) / v(vdd)
let u34_rel  = v(u34) / v(vdd)
let vddl_err = (v(vdd) - v(vddl)) / v(vdd)
meas tran t_en   when en_rel=0.5 rise=1
meas tran t_pd   when pd_rel=0.5 fall=1
meas tran t_vddl when vddl_err=0.01 fall=1
meas tran t_rst  when rst_rel=0.5 rise=1
meas tran t_u34  when u34_rel=0.5 rise=1

* Every figure below uses its own measures, so a failed one voids the run.
let d_us       = 1e6 * (t_rst - t_en)
let t_vddl_us  = 1e6 * (t_vddl - t_en)
let t_pd_ns    = 1e9 * (t_pd - t_en)
let t_u34_ns   = 1e9 * (t_u34 - t_rst)
print d_us t_vddl_us t_pd_ns t_u34_ns
.endc
.end
