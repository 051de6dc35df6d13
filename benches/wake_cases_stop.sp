* wake_cases_stop.sp : clk stopped low between the two synchroniser edges

.include $ROOT/benches/bench.inc
.include $ROOT/benches/wake_cases.inc
.param state     = 3
.param tclk_stop = 115u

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
meas tran t_en   when en_rel=0.5 rise=1
meas tran t_rst  when rst_rel=0.5 rise=1
meas tran rdy_stop_max_v  max v(rdy)          from=60u to=200u
meas tran hold_stop_min_v min v(wake_hold)         from=60u to=200u
meas tran sync_stop_v     find v(xctrl.sync_0) at=199u
let t_rst_us   = 1e6 * (t_rst - t_en)
print t_rst_us rdy_stop_max_v hold_stop_min_v sync_stop_v
.endc
.end
