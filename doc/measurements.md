# Nelba bench measurements

## 1. Method

Every bench in benches/ computes its figures in its own .control block with meas, let and print. The tests in tests/measure check that code against known answers. Each test reads the committed deck when it runs and takes its .control block unchanged, together with the deck's own measurement elements, selected by name: the demodulator and probe B-sources, the loop-break and line-copy sources, the ammeters and the macro instance. Where the sign of a figure depends on a source in benches/bench.inc (Vdd, Viref, Vcu2, Vcu34), that line is taken from the include as well. The macro, its blocks and the kit devices are replaced by ideal sources, VCVS and RC poles whose figures are known in closed form, and inner nodes such as xdut.vbp or xdut.xcore.xin.x1_src are given by small stand-in subcircuits of the same names. The synthetic decks need no PDK. They are written to a temporary folder and run with `ngspice -b`, one thread each and one at a time, under a 60 s time-out.

A figure counts as produced only when ngspice prints it as `name = number` with a finite number. A case with a bad input passes only when its figure is not produced and a witness figure of the same run shows that the script got that far, or, where the netlist itself cannot run, when ngspice's error names the cause. Every test prints one line a case and a summary, and exits non-zero on a failure. `make measure`, part of `make test`, runs every tests/measure/*_test.tcl. The shared code is in tests/measure/deck_splice.tcl. Four bench measurements that gave a figure from a bad input were changed after their tests found it (doc/failures.md, entry 21), and thd_nodes.sp clears its integrals before each harmonic for the same reason. The model fit has its own known-answer test, tests/measure/model_fit_test.tcl, described in doc/model.md, section 9. tests/measure/f0_groups_test.tcl checks the netlists that the f0_groups bench writes for each device group (doc/mismatch.md) on a small netlist of the benches' shape: which devices keep their mismatch in each group, which subcircuit copy each instance calls, and that the group all leaves the benches' reference exact (design failures note, entry 27).

## 2. Cases

The following table lists, for each bench, the inputs with known answers and the inputs that must not produce the figure. Tolerances are set tight enough to catch a factor of 2, a wrong harmonic, window, edge or sign.

| Bench | Known answers | Inputs that must fail |
|---|---|---|
| thd.sp | 200 mV at 1 kHz with harmonics 2 to 5 at -60, -50, -55 and -52 dB and phases of their own, plus a 2 kHz tone before the 2.5 ms window, from a 100 mV input (gain 6.02 dB) | differential output exactly zero, outn missing |
| cmfb.sp | two-pole loops of 35.0 and 83.4 deg margin, first with bp the worse node and then with lp | bp loop below 0 dB, lp loop below 0 dB |
| wake.sp | ocm, vcm, vbp, vbn, vgb and vddl settling exponentially with time constants of their own, rst_n 2 us and rdy 61.04 us after en, then trapezoid glitches on ocm and vbp after settling, which move the last exit | ocm never leaving the band, ocm still ramping at the end, vddl missing |
| step.sp | kicks of known peak and time constant at each step, the largest (50 mV) first and positive and then last and negative, vbp and vbn kicks of both signs, and a 5 mV kick that stays in the band | ocm still ramping at 649 us, vbn missing |
| pd.sp | a DC current through each ammeter in the bench's orientation, ten times higher before 90 us, a 12 nA average square wave at the clock period in the logic, and probed nodes with two peaks in the window, the higher first and then last, and a higher one before the window | Vml missing, x1_src missing |
| power.sp | a 2 uA average square wave after a 10 uA wake-up current | supply source renamed |
| ac.sp | a gm-C biquad set by the DC of Vcu2 and Vcu34, with f0 = 2 kHz, Q = 2 and 20 dB at one unit, and 8 kHz, Q = 3 and 23.52 dB at four | low-pass output, output exactly zero, Vcu34 renamed |
| device.sp | 10 nA a side with 5 % second and 2 % third harmonic (hd3 2 %, 100 nS), and the lowest source-drain voltage on d1 and then on d2, with a lower one before the window | no output current, d2 missing |
| gm.sp | halves of 60 and 40 nS behind a 1 kHz pole (35.36 nS) | output ammeter renamed |
| noise.sp | thermal noise of 1 Mohm through a 100 Hz high-pass and a 3 kHz low-pass on outp, and of 10 kohm on outn, integrated numerically for the total | no noise source, vsp renamed |
| bias.sp | levels switched by pd, exponential wake-up with trapezoid overshoot and undershoot, a vgb step with 25 % overshoot and 30 % release undershoot, a replica loop of 51.9 deg margin, line capacitors of 0.1 to 0.4 pF, a 100 nA reference and fingers of 27, 48 and 97 nA | replica loop below 0 dB, vbn never moving, vref missing, zero reference |
| bias_block.sp | levels on the lines with errors above and then below their targets, replica loops of known margin starting at 0 and at -180 degrees (a right half-plane pole at 70 Hz), vcm behind 2 Mohm alone and shunted by 10 pF, against 4kT R integrated in closed form, and a noiseless 2 Mohm whose noise ratio reads 0 | replica loop below 0 dB, open loop, loop of the wrong sign, no reference, vref missing |
| pwr.sp | pd, vddl, rst_n and u34 ramps after en, with vddl rising exponentially, and then every event before its reference, which gives negative figures | pd stuck high, vddl short of 1 %, rst_n stuck low, u34 stuck low |
| cint.sp | plates of unequal capacitance to vss in both orders, each seen only from its own port through a VCVS copy | no plate capacitance, ammeter renamed |
| wake_cases.sp, wake_cases_pulse.sp, wake_cases_stop.sp | reset delay, en to rdy and the rdy clock edge with rst_n just after and just before a clock rise, start and reset states, pulse and stop maxima and minima against larger values outside their windows | rdy never rising, no second en, wake_hold missing |
| thd_nodes.sp | bp of 200 mV with -60 dB of third harmonic and a 3 kHz tone before the window, lp of 150 mV with -46.02 dB, common modes of bp and lp with 5 and 3 mV at 2 kHz, bp's shaped as -bp^2 delayed by 10 deg and then advanced by 25 deg, from a 100 mV input | lpn missing |

Every bench that runs a unit count now checks the select lines against the requested count before it measures (review finding 21): the macro decks read xdut.u2 and xdut.u34 at the end of the run (step.sp before each step and at the end, pd.sp that every unit is open), the core decks read u2 and u34 from their operating point or their sources, and each prints the count it checked. Their tests (ac, ac_top, cmfb, noise, thd, wake, power, step, pd, gm and thd_nodes) add the count to the known answers and give the deck selects that differ from the requested count, three for four, four for three and others, which must stop it before the figure. ac.sp's cases gained three units (f0 = 6 kHz, Q = 54/19, 23.05 dB). The channel's decks (benches/ch4_*.sp) have no tests yet, which signoff/pending lists.

The probe-device figures of device.sp (id_na, gmb_id, n_slope, i_offsw_pa, i_off_pa and off_on_ppm) are read from kit model instances and are not covered. That part of its script fails in the synthetic decks, and its transient part still runs. The plain prints of operating-point voltages in ac.sp and the noise dump noise2.txt of noise.sp are not checked here.

## 3. Results

The following table gives the result of the last `make measure` run from the project's root, with ngspice-45 and Verilator 5.046. The whole suite took 73 s, most of it the model fit test's four Verilator builds, while another simulation shared the machine.

| Test | Passed | Failed | Known misses |
|---|---|---|---|
| ac_test.tcl | 18 | 0 | 0 |
| bias_block_test.tcl | 36 | 0 | 0 |
| bias_test.tcl | 56 | 0 | 0 |
| cint_test.tcl | 13 | 0 | 0 |
| cmfb_test.tcl | 18 | 0 | 0 |
| device_test.tcl | 12 | 0 | 0 |
| f0_groups_test.tcl | 10 | 0 | 0 |
| gm_test.tcl | 2 | 0 | 0 |
| model_fit_test.tcl | 75 | 0 | 0 |
| noise_contributors_test.tcl | 18 | 0 | 0 |
| noise_test.tcl | 8 | 0 | 0 |
| pd_test.tcl | 31 | 0 | 0 |
| power_test.tcl | 3 | 0 | 0 |
| pwr_test.tcl | 12 | 0 | 0 |
| step_test.tcl | 18 | 0 | 0 |
| thd_nodes_test.tcl | 13 | 0 | 0 |
| thd_test.tcl | 8 | 0 | 0 |
| wake_cases_test.tcl | 27 | 0 | 0 |
| wake_test.tcl | 21 | 0 | 0 |

## 4. Known misses

No case is listed as a known miss now. The first run of these tests found four cases that gave a figure from a bad input, and they were kept as known misses until the benches were changed (doc/failures.md, entry 21); each now passes as a case that must fail.

| Case | Cause, before the change |
|---|---|
| cmfb lp never crosses pm_deg | When the lp loop gain never crosses 0 dB, pm_lp_deg was not produced, the worse-node test took its else branch and pm_deg reported the bp margin alone. |
| ac control renamed f0_ratio | A failed alter does not stop the script. With Vcu34 absent the second run was at two units and f0_ratio was printed as 2.0. |
| wake never settles t_wake_us | The band was taken about the last sample, so an output that was still moving at the end of the run gave an exit time just before the end and not a missing figure. |
| step never settles settle_4to1_us | The band was taken about the level at 649 us, so an output that was still moving then gave an exit just before it. |
