* thd_top.sp : gain and harmonics at 1 kHz, 200 mVpp, whole extracted macro

.include $ROOT/benches/bench.inc
.param vin_pk    = 0.1
.param tin       = 150u

* The tone starts once the macro is awake, as in thd.sp. The whole macro's
* netlist comes from the sign-off's extraction.

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_top

.include $ROOT/benches/thd_measure.inc
.end
