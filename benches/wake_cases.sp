* wake_cases.sp : wake-up from each synchroniser state, power switch and logic

.include $ROOT/benches/bench.inc
.include $ROOT/benches/wake_cases.inc

.control
set num_threads=1
save v(en) v(vdd) v(clk) v(rst_n) v(rdy) v(wake_hold) v(vddl) v(xctrl.sync_0) v(logic_rdy)
* The step argument is 1 ns, from which ngspice takes its first step. With
* 0.1 us, the start from state 3, where both stages of the extracted routed
* block are forced high against the reset, stopped at ss with "timestep too
* small; initial timepoint" (doc/failures.md, entry 29). The maximum step
* stays 0.5 us.
tran 1n 200u 0 0.5u

let en_rel   = v(en) / v(vdd)
let rst_rel  = v(rst_n) / v(vdd)
let rdy_rel  = v(rdy) / v(vdd)
let vddl_err = (v(vdd) - v(vddl)) / v(vdd)
meas tran t_en   when en_rel=0.5 rise=1
meas tran t_rst  when rst_rel=0.5 rise=1
meas tran t_rdy  when rdy_rel=0.5 rise=1
meas tran q1_start find v(xctrl.sync_0) at=0
meas tran q2_start find v(logic_rdy)   at=0
meas tran q1_reset find v(xctrl.sync_0) at=60u
meas tran q2_reset find v(logic_rdy)   at=60u
let t_rst_us   = 1e6 * (t_rst - t_en)
let t_rdy_us   = 1e6 * (t_rdy - t_en)
let rdy_edge   = floor((t_rdy - 5u) / 30.5176u + 0.5) - floor((t_rst - 5u) / 30.5176u)
print t_rst_us t_rdy_us rdy_edge q1_start q2_start q1_reset q2_reset
.endc
.end
