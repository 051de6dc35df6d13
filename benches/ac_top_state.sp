* ac_top_state.sp : state of the whole macro after its wake-up

.include $ROOT/benches/bench.inc

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_top

.control
set num_threads=1

* Wake-up with the bench's clock
* en rises at ten (67 us), as in the wake bench, the reset ends within 20 us
* at every corner, and rdy follows the second clk rise after it (127 us).
* At 150 us the clock is low, as in the ac run, and the last microsecond
* holds every node's voltage.
tran 0.2u 150u 149u 1u
set wr_vecnames
set wr_singlescale
wrdata state.txt all
let ready = v(rdy)[length(v(rdy)) - 1] / @vdd[dc]
print ready
.endc
.end
