* wake_cases_pulse.sp : en pulse shorter than the reset delay, then a wake-up

.include $ROOT/benches/bench.inc
.include $ROOT/benches/wake_cases.inc
.param state     = 3
.param ten_fall  = {ten + 3u}
.param ten_again = 150u
.param tclk_stop = {5u + 7.75 * tclk}

.control
set num_threads=1
save v(en) v(vdd) v(clk) v(rst_n) v(rdy) v(wake_hold) v(vddl) v(xctrl.sync_0) v(logic_rdy)
* The step argument is 1 ns, from which ngspice takes its first step. With
* 0.1 us, the start from state 3, where both stages of the extracted routed
* block are forced high against the reset, stopped at ss with "timestep too
* small; initial timepoint" (doc/failures.md, entry 29). The maximum step
* stays 0.5 us.
tran 1n 260u 0 0.5u

let en_rel   = v(en) / v(vdd)
let rst_rel  = v(rst_n) / v(vdd)
let rdy_rel  = v(rdy) / v(vdd)
meas tran t_en2  when en_rel=0.5 rise=2
meas tran t_rst  when rst_rel=0.5 rise=1
meas tran t_rdy  when rdy_rel=0.5 rise=1
meas tran rst_pulse_max_v max v(rst_n)  from=0 to=149u
meas tran rdy_pulse_max_v max v(rdy)    from=0 to=149u
meas tran sync_pulse_max_v max v(xctrl.sync_0) from=1u to=149u
let t_rst_us   = 1e6 * (t_rst - t_en2)
let t_rdy_us   = 1e6 * (t_rdy - t_en2)
let rdy_edge   = floor((t_rdy - 5u) / 30.5176u + 0.5) - floor((t_rst - 5u) / 30.5176u)
print rst_pulse_max_v rdy_pulse_max_v sync_pulse_max_v t_rst_us t_rdy_us rdy_edge
.endc
.end
