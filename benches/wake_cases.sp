* wake_cases.sp : wake-up from each synchroniser state, power switch and logic

.include $ROOT/spice/nelba_pwr.spice
.param state    = 0
.param start    = {state}
.param vsup     = {vdd}
.param tclk     = 30.5176u
.param ten      = {5u + 2 * tclk + 1u}
.param tclk_stop = 1
.param ten_fall = 1
.param ten_again = 1


* ------------------------------------------------------------------------------
* Supply, clock and enable, 10 ns edges through 1 kohm
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vsup}
Vclk   clkr   0      pulse(0 {vsup} 5u 10n 10n {tclk / 2 - 10n} {tclk})
Bclk   clks   0      V = v(clkr) * (time < {tclk_stop} ? 1 : 0)
Ven    ens    0      pwl(0 0 {ten} 0 {ten + 10n} {vsup} {ten_fall} {vsup} {ten_fall + 10n} 0
+                        {ten_again} 0 {ten_again + 10n} {vsup})
Vu1    units1 0      {vsup}
Vu0    units0 0      0
Rclk   clks   clk    1k
Ren    ens    en     1k

* ------------------------------------------------------------------------------
* Power switch and logic, loaded as in the macro
* ------------------------------------------------------------------------------
Xpwr   en pd u1 vddl rst_n iso logic_hold logic_u2 logic_u34 logic_rdy
+      hold u2 u34 rdy vdd 0                                       nelba_pwr
Xctrl  clk rst_n units0 units1 logic_hold logic_u2 logic_u34 logic_rdy vddl 0 nelba_ctrl
* gate loads of the bias block, the core and the four transconductors
Cpd    pd     0      100f
Cu1    u1     0      60f
Cu2    u2     0      60f
Cu34   u34    0      120f
Chold  hold   0      20f
Crdy   rdy    0      20f

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------
* vddl is charged as a previous power-down leaves it, and each stage starts
* holding bit 0 (first stage) or bit 1 (second stage) of state.
.ic v(vddl)={vsup}
+   v(xctrl.x_5_.net5)={vsup * (start % 2)}      v(xctrl.x_5_.net2)={vsup * (1 - start % 2)}
+   v(xctrl.x_5_.net4)={vsup * (start % 2)}      v(xctrl.x_5_.net6)={vsup * (1 - start % 2)}
+   v(xctrl.x_6_.net5)={vsup * floor(start / 2)} v(xctrl.x_6_.net2)={vsup * (1 - floor(start / 2))}
+   v(xctrl.x_6_.net4)={vsup * floor(start / 2)} v(xctrl.x_6_.net6)={vsup * (1 - floor(start / 2))}

.control
set num_threads=1
save v(en) v(vdd) v(clk) v(rst_n) v(rdy) v(hold) v(vddl) v(xctrl.sync0) v(logic_rdy)
tran 0.1u 200u 0 0.5u

let en_rel   = v(en) / v(vdd)
let rst_rel  = v(rst_n) / v(vdd)
let rdy_rel  = v(rdy) / v(vdd)
let vddl_err = (v(vdd) - v(vddl)) / v(vdd)
meas tran t_en   when en_rel=0.5 rise=1
meas tran t_rst  when rst_rel=0.5 rise=1
meas tran t_rdy  when rdy_rel=0.5 rise=1
meas tran q1_start find v(xctrl.sync0) at=0
meas tran q2_start find v(logic_rdy)   at=0
meas tran q1_reset find v(xctrl.sync0) at=60u
meas tran q2_reset find v(logic_rdy)   at=60u
let t_rst_us   = 1e6 * (t_rst - t_en)
let t_rdy_us   = 1e6 * (t_rdy - t_en)
let rdy_edge   = floor((t_rdy - 5u) / 30.5176u + 0.5) - floor((t_rst - 5u) / 30.5176u)
print t_rst_us t_rdy_us rdy_edge q1_start q2_start q1_reset q2_reset
.endc
.end
