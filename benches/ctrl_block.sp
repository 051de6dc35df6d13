* ctrl_block.sp : routed logic alone, clk rises from reset release to rdy

.param vsup  = {vdd}
.param tclk  = 30.5176u
.param trel  = 20u

* ------------------------------------------------------------------------------
* Supply, clock, reset and unit code
* ------------------------------------------------------------------------------
* The reset ends between the first and second clk rises (5 and 35.5 us), so
* rdy must follow the third rise, the second after the release. The code
* selects four units, and each output carries 10 fF as the flow assumes.

Vdd    vdd    0      {vsup}
Vclk   clk    0      pulse(0 {vsup} 5u 1n 1n {tclk / 2 - 1n} {tclk})
Vrst   rst_n  0      pwl(0 0 {trel} 0 {trel + 1n} {vsup})
Vu0    units0 0      0
Vu1    units1 0      {vsup}

Xdut   clk rst_n units0 units1 hold u2 u34 rdy vdd 0   nelba_ctrl

Chold  hold   0      10f
Cu2    u2     0      10f
Cu34   u34    0      10f
Crdy   rdy    0      10f

.control
set num_threads=1
let vsupply = @vdd[dc]
tran 0.1u 110u 0 0.5u

meas tran t_rdy_us when v(rdy)=0.5*vsupply rise=1
let rises = floor((t_rdy_us - 5u) / 30.5176u) - floor((20u - 5u) / 30.5176u)
let t_rdy_us = 1e6 * t_rdy_us
meas tran u2_end  find v(u2)   at=100u
meas tran u34_end find v(u34)  at=100u
meas tran hold_end find v(hold) at=100u
let decode_ok = (u2_end gt 0.9 * vsupply) & (u34_end gt 0.9 * vsupply) & (hold_end lt 0.1 * vsupply)
print t_rdy_us rises decode_ok
.endc
.end
