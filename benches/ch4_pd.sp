Nelba channel power-down supply current, inputs held at 0.45 V
* ==============================================================================
* ch4_pd.sp : channel power-down supply current after running
* ==============================================================================

.include $ROOT/spice/nelba_bpf.spice
.include $ROOT/spice/nelba_ch4.spice
.include $ROOT/benches/bench.inc
.param vin_hold  = 0.45
.param units     = 4
.param ten_fall  = 250u

* The channel wakes at four units, so that the decoded selects can be
* checked, and en falls at 250 us. The driving stage holds the input wells
* at 0.45 V throughout. The clock stops after its sixth rise, as in the
* include: with the clock running on and the logic awake, the solver stopped
* with "timestep too small" at the seventh rise (218.6 us) at the fast
* corner, as the include records at the slow corner. The logic's supply is
* off in power-down, so the clock reaches only unpowered gates.

* ------------------------------------------------------------------------------
* Channel
* ------------------------------------------------------------------------------

Xdut   inp inn outp outn vcm ibias en clk units0 units1 rdy vdd 0   nelba_ch4

* wiring estimates, 50 fF on each core's bp and lp
Cw1bpp xdut.midp 0      50f
Cw1bpn xdut.midn 0      50f
Cw1lpp xdut.lp1p 0      50f
Cw1lpn xdut.lp1n 0      50f
Cw2bpp outp      0      50f
Cw2bpn outn      0      50f
Cw2lpp xdut.lp2p 0      50f
Cw2lpn xdut.lp2n 0      50f

.control
set num_threads=1
save i(vdd) i(vsp) i(vsn) v(vdd) v(rdy) v(count) v(xdut.u2) v(xdut.u34) v(xdut.hold) v(outp) v(xdut.midp) v(xdut.vddl)
tran 0.2u 450u 0 0.5u

* ------------------------------------------------------------------------------
* Unit count before en falls, isolation after
* ------------------------------------------------------------------------------

meas tran vsup_run  find v(vdd)      at=240u
meas tran rdy_run   find v(rdy)      at=240u
meas tran hold_run  find v(xdut.hold) at=240u
meas tran u2_run    find v(xdut.u2)  at=240u
meas tran u34_run   find v(xdut.u34) at=240u
meas tran count_run find v(count)    at=240u
let ready   = rdy_run / vsup_run - hold_run / vsup_run
let decoded = 1 + u2_run / vsup_run + 2 * u34_run / vsup_run
let count_error = 1
let count_error = abs(decoded - count_run)
if ready < 0.9
  echo "the channel is not running before en falls"
  quit
end
if count_error > 0.1
  echo "decoded selects do not match the requested count"
  quit
end
let count_checked = count_run
print count_checked

meas tran u2_pd  max v(xdut.u2)  from=350u to=441.5528u
meas tran u34_pd max v(xdut.u34) from=350u to=441.5528u
let selects_pd_mv = 1000 * (u2_pd + u34_pd)
print selects_pd_mv

* ------------------------------------------------------------------------------
* Power-down current over 91.6 us, 100 us after en falls
* ------------------------------------------------------------------------------

meas tran q_vdd integ i(vdd) from=350u to=441.5528u
meas tran q_inp integ i(vsp) from=350u to=441.5528u
meas tran q_inn integ i(vsn) from=350u to=441.5528u
meas tran v_out_max  max v(outp)       from=350u to=450u
meas tran v_mid_max  max v(xdut.midp)  from=350u to=450u
meas tran v_vddl_max max v(xdut.vddl)  from=350u to=450u
let span     = 91.5528u
let i_pd_na  = -1e9 * q_vdd / span
let i_inp_na = -1e9 * q_inp / span
let i_inn_na = -1e9 * q_inn / span
print i_pd_na i_inp_na i_inn_na v_out_max v_mid_max v_vddl_max
.endc
.end
