* thd.sp : harmonic distortion and gain at 1 kHz, 200 mVpp, from power-down

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_top.spice
.include $ROOT/benches/bench.inc
.param vin_pk    = 0.1
.param tin       = 150u

* The tone starts once the macro is awake, so that no input well is driven
* below the substrate while vcm is still at vss.

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_top

.include $ROOT/benches/thd_measure.inc
.end
