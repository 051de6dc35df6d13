* power.sp : active supply power, reference current counted

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_top.spice
.include $ROOT/benches/bench.inc

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_top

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
