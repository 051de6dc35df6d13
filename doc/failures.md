# Nelba design failures

Each entry gives the failing case, its cause and the fix. Figures come from schematic runs with the kit's typical, slow and fast models.

## 1. Plain NMOS loads halved the Q

A plain sg13_lv_nmos carrying 100 nA at 0.45 V showed an output conductance of 20 to 40 nS whatever its length (0.3 um by 2 um up to 1.2 um by 8 um, and 16 nS at 20 um), an Early voltage of about 2.5 V. With three transconductors on bp this adds about 100 nS a side against a damping Gm of 220 nS, so the gain at f0 would have fallen by about 3 dB. The loads, and then the pair halves for the same reason, were made self-cascode composites (a narrow, long source-side device under a wide, short drain-side device on one gate). A 25 nA n-finger (8 um by 0.5 um over 0.3 um by 16 um) measures 0.35 nS, and a pair half 0.3 to 0.7 nS.

## 2. A weak-inversion pair missed the distortion budget

The first pair (16 um by 2 um, 107 nA a device) had gmb/ID of 6.8 S/A at 0.25 V of forward bias and 0.92 % third harmonic at 100 mV peak differential, against 0.6 % in the budget. Moving the pair into moderate inversion (W/L of 0.5) brought the third harmonic to 0.27 % at the cost of a 200 nA tail a unit.

## 3. Off DDA slices lifted the common-mode line

At fast (ff, 1.1 V, 70 C) with one unit, the mirror output of each off DDA slice leaked into the shared common-mode line. The line rose to the point where the on slice had no control left, the output common mode sat 43 mV low and the gain at f0 fell by 1.6 dB. An off slice now holds its mirror gate at vdd.

## 4. Thin-oxide switches leaked the common-mode range away

At fast, an off sg13_lv_nmos leaks 1.4 to 4.8 nA at VGS = 0 whatever its length. The three off units' load switches and the power-down clamps drew about 12 nA a side from a node whose controlled load carries 25 nA. The grounded-source switches of the loads, the DDA slice, the line diode and the power-down clamps are now sg13_hv_nmos (3 pA off, 30 kohm on at 0.9 V). A thick-oxide PMOS was tried for the tail switch as well and starved the tail at slow, so that switch stayed an sg13_lv_pmos with a 0.5 um channel.

## 5. Flicker noise set the dynamic range

With a 2 um by 4 um pair bottom and 0.15 um by 8 um load bottoms, .noise gave 185 uV rms from 10 Hz to 20 kHz, a dynamic range of 51.6 dB against 55 dB. The spectrum was 19 uV/sqrt(Hz) at 10 Hz and still 4 uV/sqrt(Hz) at 1 kHz, so flicker noise dominated. The pair bottom grew to 6 um by 12 um and the n-finger bottom to 0.3 um by 16 um, which gave 92 uV rms (57.7 dB) at tt and 58.0 dB at fast.

## 6. The replica loop was too slow for the larger pair

With the larger pair, 32 pair halves put about 9 pF on vgb. The replica OTA, with a 50 nA tail, had not brought the replica source within 35 mV of vref 50 us after power-up. The tail was doubled to 100 nA, so vgb settled within 1 % in 38 to 40 us and the replica source sat within 1 mV of vref. Entry 15 gives the faster loop that replaced it.

## 7. Transient runs stop at the reference pin

Whole-circuit transients stopped with "timestep too small" at the reference pin, or at the gate of the bench's reference mirror (pgr), most often at en rising or at a clock edge. An ideal current source straight into the pin, a buffered mirror gate, trapezoidal integration and a 100 pS shunt on every node (rshunt, which cut f0 by 5 %) were tried, and none removed the cause. Entry 9 gives the cause and the fix.

## 8. A flip-flop missed a clock edge in simulation

With a 0.5 us maximum step and the default abstol, the second synchroniser flip-flop sometimes missed the second gated clock edge, and rdy came one clock period late. The first stage's output flipped for a few nanoseconds at the ungated clock edge with en steady, a Newton jump between the two stable states of its latch rather than a circuit effect: a 0.1 us maximum step, trapezoidal integration or abstol 1e-13 each removed it. The clock now starts 5 us after time zero, so that the clock gate's latch settles open to en before the first edge. The runs use abstol 1e-15, and rdy is printed by the wake bench, so a late edge shows there. Entry 9 gives the cause that was found later, and abstol is back at the default.

## 9. Transient stops and early releases at clk edges

The stops of entry 7 named pgr only because ngspice names the first node of its list that fails the convergence test, and every node failed at once. With the bench's reference moved to the end of the deck, the same run stopped at the same instant at the first node of the new list (vcmbuf). Every stop fell exactly on a clk edge. The logic alone reproduced it in 3 s at ss, 0.9 V, 0 C: the clock gate alone and each flip-flop alone ran through, but the kit's clock gate driving the flip-flops stopped at the sixth clk rise. Without the clock gate the runs went through, but at ff, 1.1 V, 70 C the first flip-flop's output rose at a clk fall and rdy came one clk period early, under every abstol from 1e-12 to 1e-15, reltol 1e-5 and trapezoidal integration.

The cause is the charge tolerance. The kit cells' internal charges are a few fC, below ngspice's default chgtol of 1e-14 C, so the truncation error never limited the time step across a 10 ns clock edge, and both stages of the synchroniser changed within one step. A run with 10 ns edges, a 0.1 ns maximum step and reltol 1e-5 released rdy at the right edge, which shows that the error was the solver's and not the cells'. chgtol of 5e-15 C or less cured it at fast, and 1e-15 C at all three corners. The configuration now sets chgtol to 1e-16 C, the benches drive their pins with 1 ns edges, inside the 2.5 ns transition that the kit's library is characterised for, and the clock gate is gone with the power domain. abstol is back at the default 1 pA, which also cured the operating point of entry 10.

## 10. abstol of 1e-15 broke operating points

With abstol at 1e-15, chosen for entry 8, the cmfb bench at ss, 0.9 V, 70 C found no operating point at two and four units and ran for minutes. At the default 1 pA it converges by dynamic gmin stepping in seconds at every unit count, with no transient operating point (cmfb at the crossing hot_slow, `signoff sim signoff/crossings/nelba_crossings.toml cmfb --corner hot_slow`, schematic: 81.5, 78.1 and 65.5 degrees at one, two and four units).

## 11. The dynamic range toward the stretch row

The noise bench ranks each device by its integrated output noise. At tt, on the schematic, the three largest were the pair bottoms of the second integrator's transconductor (31.5 uV each, mostly flicker) and its fixed load bottom (27.1 uV, flicker). Of the 92.2 uV in all, 70.8 uV was flicker and 59.0 uV channel noise, 52 uV of it from the pair bottoms. The attempts below were each run with `signoff sim signoff/nelba.toml noise --schematic` at tt, slow and fast on a copy of the circuit, and the table gives the worst corner.

| Attempt | Change | Dynamic range, worst corner |
|---|---|---|
| 0 | as built | 57.66 dB (slow) |
| 1 | every n-finger bottom, in the transconductor and the bias block, at 0.6 um by 32 um instead of 0.3 um by 16 um | 58.80 dB (tt) |
| 2 | pair bottoms and the replica bottom at 8.5 um by 17 um instead of 6 um by 12 um | 58.32 dB (tt) |
| 3 | attempts 1 and 2 together | 59.68 dB (tt) |
| 4 | attempt 3 with the common-mode controlled loads and line diode kept at 0.3 um by 16 um | 59.35 dB (tt) |

Attempt 3 cut the common-mode loop's phase margin at four units from 64.5 to 36.7 degrees at tt (34.9 at slow, 39.9 at fast), because the controlled loads' larger gates sit on the loop's control line. Those loads mirror the line diode and not vbn, so attempt 4 kept them small. The margin at four units was then 54.0, 53.2 and 55.9 degrees at tt, slow and fast, still under the 55 degrees of the cmfb row, from the larger internal nodes of the fixed loads and pairs. Neither change was adopted, so the dynamic range stays at 57.7 dB at tt, with 2.7 dB of margin on the dr row. Attempt 4 with a compensated common-mode loop is the path to about 59.3 dB.

After attempt 3 the flicker is 43 uV and the channel noise, about 59 uV and mostly the pairs', sets the figure. 62 dB is 56.1 uV in all. With the flicker of attempt 3 that leaves 35 uV for the channel noise, which falls only as kT/CF, so CF and every tail and load would have to grow 2.8 times to keep f0, and the active power at four units would reach about 10 uW against the 6 uW of the power row. A further fourfold flicker area (n-finger bottoms 64 um long) would bring the flicker to about 22 uV and leave 62 dB at about 1.3 times the capacitance and current, near 5.6 uW, at several times the transconductor's area. That was estimated and not simulated. The stretch row stays printed as unmet.

## 12. The power block's threshold chain stopped the solver

With the power domain in place, thd, power and step stopped with "timestep too small" at 77 us at tt, as the reset delay's ramp crossed the first inverter's threshold, and at slow at 84 us, the same event 17 us after en. No solver option moved the stop: without rshunt, with trapezoidal integration and with four times the iteration limit it stopped within 0.2 us of the same time. abstol of 1e-14 let tt and fast run through but not slow. The block had no wire load, so the thick-oxide inverters' nodes carried only a few fF of gate. With an estimate of 5 fF of routing on every net of the block, as the core carries its own, the same run went through the release at the default abstol.

## 13. Thin-oxide select inverters leaked 38 nA in power-down

With the power domain in place, the power-down current at fast (ff, 1.1 V, 70 C) was 46.1 nA against 20 nA: 43.0 nA in the core, 1.9 nA in the power block, 1.1 nA in the bias block and 0.12 nA in the logic. 38 nA came from the twelve select inverters of the four transconductors, whose thin-oxide NMOS (0.3 um by 1 um) each leak 3.2 nA with 1.1 V across them while the selects are low. They are now sg13_hv_nmos. The core's hold inverter had also drawn 0.6 nA as thin oxide and became a thick-oxide NMOS for the same reason. About 1.6 nA of the power block's share is gate current into the thin-oxide hold switches, which stay thin oxide because a thick-oxide switch does not conduct at vcm.

## 14. The bias bench found no operating point

The bias bench's outputs outp and outn carried only the load capacitors of the shared bench include, so the DC matrix was singular. ngspice fell back to a transient operating point that ended unsettled with pd still high, and the replica loop gain read -41 dB. The bench now holds every transconductor output on a follower of vcm and prints vgb_op_err_mv, the difference between the AC operating point and the transient's end state (3 to 16 uV at the three corners).

## 15. The bias settled too slowly with the real loads

With the four real transconductors on its lines in place of stand-ins, the bias block missed bias_settle at fast (44.5 us against 40 us). The unlimited vbn helper, driven by the pin's charge from power-down, pushed vbn 0.19 V past its level, and the overshoot could drain only through the 8 Mohm string at about 5 mV/us. vgb also wound up at wake-up (313 mV at slow, 38 us), because the replica's current source stays off until vbp has fallen, and the OTA's weak-inversion input pair, then in triode, pulled vgb down only slowly. The string is now 2 Mohm, the helper is current-limited to 1 to 2.2 uA, a second helper pulls vbp down at wake-up, and the OTA's input pair is 1 um by 4 um. vgb settles within 1 % in 17 to 21 us.

## 16. The vbp helper leaked in power-down

The first vbp helper, a bare NMOS from vbp to vbn, raised the bias block's power-down current at fast from about 1 nA to 4.2 nA. A series PMOS that is off in power-down brought it back to 1.04 nA.

## 17. The extracted transconductor found no operating point at slow

With the extracted transconductor, the filter's operating point failed gmin stepping, source stepping and the transient operating point at ss, 0.9 V, 0 C, with singular-matrix warnings at the inner nodes of the bias block's rhigh strings, while the schematic converged. The extracted devices carry pre_layout=0, the kit's post-layout setting, which removes the fringe capacitance and shortens the overlap that extraction supplies. Without it the same netlists converged, but it is the kit's setting for an extracted netlist and stays. A shunt of 1 pS from every node to ground (rshunt) makes every operating point converge by gmin stepping, and the operating point it gives differs by less than 0.1 mV from the schematic's at the same corner.

## 18. Runs at ss stopped at the seventh clk rise

With chgtol and trtol set and the power block's wire estimates in place, thd and step at ss, 0.9 V, 0 C still stopped with "timestep too small" at the first step of the seventh clk rise (218.6 us), long after rdy, and so did the short-pulse wake-up case. Neither a larger vddl capacitor, abstol of 1e-14, chgtol of 1e-15, reltol of 1e-3, gmin of 1e-15 nor running without rshunt moved it. Shifting every clk edge by 0.5 us, or giving the edges 2 ns or 0.5 ns instead of 1 ns, let the same run go through, so the stop depended on where an edge fell among the solver's time points and not on the circuit. The benches of the macro now stop clk low after its sixth rise, two rises after the latest release of rdy, and the logic holds its state without it (the wake-up cases show rdy and hold unchanged with clk stopped). The power-down bench keeps clk running, and the short-pulse wake-up case, whose second wake-up needs the seventh rise, stays in the wake-up cases as a miss at tt and ss.

## 19. The model read 4 % high with the integrating capacitor alone

A first estimate of the model's f0 as Gm over the integrating capacitor gave 971 Hz at tt against the transistors' 931 Hz, 4.3 % high and close to the 5 % limit. The difference is the transconductors' own capacitance. The model bench now measures each transconductor's differential input capacitance (0.47 pF) and output capacitance (0.27 pF) and the load's cap_cmim at the corner, and adds them to the node they sit on: three outputs and two inputs on bp, one of each on lp. The model then agrees within 0.14, 0.08 and 0.43 % at tt, slow and fast (signoff sim signoff/nelba.toml model).

## 20. A tail slip broke the circuit instead of moving a figure

The planted fault that must move a figure of the model was first drawn as a unit tail with two fingers of the bias unit instead of four, and then with six. In both the tail and the fixed NMOS loads no longer balance, so the output common mode collapsed to 48 mV, the transistor f0 could not be found and the model bench stopped, which is no catch. The fault was drawn instead as an ibias diode with six n-fingers instead of four. Every mirror finger then carries ibias/6, all currents fall together, the circuit keeps working, and the fitted Gm falls to 162.9 nS at tt against the row model_gm_unit's 168 nS.

## 21. Bench measurements that did not fail closed

The known-answer tests of the bench measurements found four that gave a figure from a bad input. In cmfb, an lp loop that never reached 0 dB sent the worse-node test to its other branch, so pm_deg reported the bp margin alone. In ac, alter is silent on a missing device, so a renamed four-unit control left the second run at two units and f0_ratio read 2.0. In wake and step, the settling band was taken about the last sample, so an output still moving at the end gave an exit just before it. cmfb now takes the smaller margin arithmetically, ac checks that u2 and u34 are high before the four-unit run, and wake and step print a settling time only where the output moved less than 1 mV over the last 50 us or 20 us before the next step. The figures at tt were unchanged (wake 21.48 us, cmfb 61.10 deg, step 12.05 us).

## 22. The model's distortion cancelled at bp

The first form of the model gave -89.9 dB of THD at 200 mVpp, 1 kHz and one unit against the thd bench's -67.5 dB. Its only nonlinearity was one fitted odd transfer for all four transconductors, whose third-order terms largely cancel at bp. Probe runs of the filter core and bias at tt, with the transistor circuit altered one part at a time, found the cause; those altered decks are not kept in the project. Tying the inputs of all four transconductors to vcm and adding a linear Gm in their place took bp's third harmonic to about -87 dB, so the outputs were not the source. Driving the inputs of the damping, feedback and second-integrator transconductors from buffers that copy bp and lp left the distortion as it was, so their input current was not the source either. Driving them from buffers that pass the differential voltage but hold the common mode at vcm took it about 10 dB lower. The outputs' common mode falls with the square of the swing, by 3.2 mV at 2 kHz at 200 mVpp in the thd_nodes run at tt, and a bulk-driven pair's Gm falls by about 0.7 % for every 10 mV that its wells rise. Every transconductor whose input is an internal node thus has its Gm modulated at twice the signal frequency, while the input transconductor, driven from the pins, does not, and the third harmonic that this makes does not cancel.

The model bench now also holds the transconductor's outputs at differential voltages up to 250 mV and common-mode offsets, over a grid of input voltages, and fits the Gm change with the input common mode (KCI) and each node's common-mode fall with its swing (KCM2, KCM4). The model applies them to each transconductor with the common mode of the node that drives it. The change in Gm with the output common mode and with the output swing was fitted too and found under 4 % a volt, so the model leaves it out. The same runs showed that at the fast corner the inputs' wells draw 4.7 nS of conductance at 70 C, which lowered the transistors' gain at 1 kHz by 0.5 dB that the model did not show. It is now a model parameter (GI) that loads bp and lp. The model's THD at 200 mVpp is now within 0.8 dB of the thd bench at tt, slow and fast, and its gain within 0.03 dB (`make records-corners`, doc/records.md).

## 23. f0 left its window over mismatch at the slow corner

Twenty fixed-seed mismatch samples of the ac bench at slow put f0 at one unit between 743.0 and 808.4 Hz (sigma 2.3 %), with two samples under 750 Hz, and at fast between 1154 and 1228 Hz (sigma 1.7 %). At tt the twenty samples gave a sigma of 18.9 Hz (2.0 %). The f0_groups bench (`make f0-variance`, doc/mismatch.md) sampled one device group at a time at slow and found the shared bias path behind most of it: the ibias diode 1.35 %, the vbp branch's n-fingers 1.10 % and the vbp diode 1.40 %, each tail 0.52 %, and everything else in the macro under 0.2 % a group. Inside the diode the long bottoms set it all (1.5 %) and the short tops nothing (0.04 %). The bench's own reference mirror added 0.89 %, a share of the reference and not of the macro (doc/mismatch.md, section 2).

Attempt 1 kept every finger at the core's geometry and made the bottoms of the diode's and the mirror's n-fingers, and each p-finger of the vbp diode, arrays of sixteen units in four strings of four, whose W/L is one unit's. The bias path's shares fell to 0.36, 0.29 and 0.27 % at slow, and the bench's reference mirror now carries no mismatch. The corners then sat at 782.0 and 1189.5 Hz, 0.4 % below the window's geometric centre, so the capacitor unit went from 54.5 to 54.2 um a side (1.1 % less capacitance in all). The ac bench on the extracted transconductor and capacitor then gave sigma 0.61, 0.67 and 0.62 % at tt, slow and fast, with twenty samples from 925.7 to 951.6, 773.5 to 797.1 and 1178.7 to 1211.1 Hz, every one at least 3 % inside the window. With the bias block drawn as well, the sign-off rows gave sigma 0.82, 0.87 and 0.82 % and samples from 924.9 to 951.1, 773.9 to 795.9 and 1175.7 to 1211.7 Hz, at least 3.1 % inside the window (doc/mismatch.md, section 6). The tails' 0.5 % is now the largest share of the schematic's record. Making them larger would grow the drawn core, which was not needed.

## 24. The ac bench found no operating point at two mismatch samples

With the bias arrays of entry 23, the ac bench's operating point failed at slow sample 2 (one unit) and in another run at sample 3 (four units), with NaN after gmin and source stepping and a failed transient operating point. KLU in place of the sparse solver converged at sample 2 and failed at sample 3, and a larger rshunt converged but moved vbn by 9 mV. A nodeset of vbn at 0.3 V and of bp and lp at vdd/2 gave both samples an operating point with the sparse solver, equal to four digits to the one that KLU found where both converged. The ac deck now carries that nodeset, and all sixty samples at the three corners converge.

## 25. Drawing the power switch lengthened the reset delay

The reset ramp crosses the first inverter of the threshold chain on a few nA, so every fF on dlyb added about 0.3 us to the reset delay at ss. The first drawn power switch gave D = 20.69 us at slow against the 20 us budget, and 19.33 us after the chain's rows faced each other and kept clear of the capacitor plate, against 17.40 us on the schematic. The ramp capacitor went from 0.6 to 0.5 pF (18 um a side), which gives D of 9.6, 16.5 and 7.7 us at tt, slow and fast on the drawn cell.

## 26. The power switch's schematic stops without its wire estimates

The 5 fF wire estimates inside nelba_pwr fail LVS, so they were removed from the cell once it was drawn. Without them four of six wake-up runs on the schematic stopped with "timestep too small" where the reset ramp crosses its threshold, as in entry 12, while every run on the drawn cell, whose extraction gives each net its wiring, went through. The benches simulate the drawn cell, so a run with --schematic of a bench that passes through the reset is not expected to converge.

## 27. The group all of the f0_groups bench carried the benches' reference

The first `make f0-variance` on this release gave the group all a sigma of 1.23 % at tt, above the 1 % of its own row, while the shares of the other groups added in quadrature to 0.76 %. The group all leaves the cell bench_ref exact, but the script checked that only for the devices inside the cell: the top-level instance of bench_ref matched the group's pattern and was pointed at the copy of the cell that keeps its mismatch. The reference's 0.84 % was thus counted in all. The script now leaves an instance of the left-out cell as it is, the rewriting procedures moved to scripts/f0_groups_lib.tcl, and tests/measure/f0_groups_test.tcl checks the groups on a small netlist, including that instance, and fails on the old script. The group all was run again on its own (section 5 of doc/mismatch.md).

## 28. The first sign-off run on the drawn leaves lost the model and the logic's flow

The first `make check` with every leaf drawn ended SIGNOFF FAIL with five rows unmeasured. The model bench's transistor run stopped on "unknown subckt nelba_cint": the configuration handed the model command the netlists of nelba_gm and nelba_bias only, so the core's new capacitor leaf was missing; the bench now lists nelba_cint too. The fault bias_diode_six_fingers then failed as well, since its row gave no value without the fault either. The logic's flow stopped at once with no rule to make 2_1_floorplan.sdc: `make check` runs two configurations under `make -j 2`, and the flow's own make, started by scripts/ctrl_flow.tcl, took the caller's job server from MAKEFLAGS and ran its steps out of order. The script now removes the calling make's variables before it starts the flow, and the clean-clone run passed with both (doc/flow.md).

## 29. The benches simulated logic that was not drawn

The transistor benches and the Icarus reset test ran the netlist of a Yosys synthesis of their own (logic/synth.tcl, six cells), while the logic's flow placed and routed a block of sixteen: a clock tree of three sg13g2_buf_2, seven port buffers and an sg13g2_dlygate4sd3_1 that repairs hold on units[1]. The routed GDS had never met the kit's DRC deck or LVS. The cause was that the flow synthesises the RTL itself and no view was taken from its results. `make build` now runs the flow and writes the gate and SPICE netlists from its 6_final.v and the block's GDS from its 6_final.gds, with the pins named as in the SPICE netlist, and signoff/nelba.toml extracts that GDS for every bench (doc/logic.md, section 5). The kit's deck finds no violation in it and LVS matches 124 devices and 10 ports (doc/flow.md, section 6). On the routed block logic_pd went from 0.121 to 0.124 nA at fast and the wake-up stayed at 13.8 us at tt.

The wake-up cases then stopped at ss with "timestep too small; initial timepoint" whenever both stages started high (state 3 of the first deck, and the short-pulse and stopped-clock decks, which start there): the .ic holds the storage nodes at 0.9 V against the reset, and the first step after their release failed. The same deck ran through at ss on the synthesised netlist and on the routed netlist unextracted, and still stopped on the extraction with the fill cells' 875 floating GatPoly nets taken out, so the block's extracted capacitance made the first step fail. With the tran step argument at 1 ns instead of 0.1 us, which sets ngspice's first step, the three starts ran through, and all twelve starts of the first deck put rdy at the second clk rise at tt, ss and ff. The maximum step stayed 0.5 us. The short-pulse deck still stops at its seventh clk rise, now at ss and ff instead of tt and ss (doc/logic.md, section 6).

## 30. The whole macro's first LVS split bp, lp and pd

The first LVS of nelba_top found outp and outn without the hold switches and clamps, lp split in two and pd cut between the power switch and the bias block. The floorplan script drew a Via3 where every rise met its strap in the top band, but none where the channel's Metal4 lines, which reach the band from below, met theirs, so the switches' straps ended over the lines without touching them. Each channel line now gets its Via3 at its band strap, and LVS then matched 1062 devices and 13 ports.

## 31. The whole macro's ac run found the synchroniser in reset state

The operating point has no memory, so the two flip-flops of the logic may settle either way, and at tt they settled with rdy low, which holds the integrators shorted. Three ways to choose the state failed. With clk held high, the master latches still settled low. A dc sweep that stepped the clock up twice did not move clk, because the pin drive's stop gate reads the sweep value as time. Node sets taken from the end of a wake-up transient held at slow but not at tt or fast on the extracted macro: the direct Newton iteration failed there, and ngspice's gmin stepping starts from zero with 1 kohm from every node to ground, which no latch survives. scripts/ac_top.tcl now runs the wake-up transient first and holds the logic's nodes (those under the instance Xctrl) at their last voltages by sources in the ac run. The sources carry at most 14 pA at the three corners, which the script checks against 1 nA, so they choose the state and do not set it, and at ac they ground logic nodes that carry no signal. A first transient with en at 1 us stopped at slow on the schematic (time step too small at the reference mirror, near the reset's release), so en rises at the wake bench's time and the transient runs to 150 us.

## 32. The bias-diode fault's build stopped at the floorplan

The first clean-clone run with the macro drawn ended SIGNOFF FAIL on the fault bias_diode_six_fingers, whose build gave no netlist: the fault's build was `make layout`, which now also draws the macro, and the bias block with six diode fingers is 12.8 um taller, so layout/nelba_top.py stopped on its check that the bias block clears the lowest transconductor. The fault is judged by the model's fitted Gm in signoff/nelba.toml, which uses the bias block alone, so its build now remakes build/layout/nelba_bias.gds only. The other two layout faults build only their own cell too (the transconductor's GDS for layout_spine_via, the macro's for top_vgb_strap). Every other check of that run passed, the macro's configuration included.

## 33. The model lost the core's wiring estimate

With the wire-load estimates moved out of spice/nelba_bpf.spice, the model bench, which reads the core's capacitors and wiring from that file, fitted bp and lp 0.03 pF smaller than the transistor benches simulate, and the clean-clone run gave model_f0 errors of 0.205, 0.582 and 0.489 % where the previous release gave 0.295, 0.530 and 0.129 %. The rows held, but the model no longer described the simulated core. scripts/model_fit.tcl now also reads benches/wires.inc, whose estimates stand outside every subcircuit and go to ground, and `signoff sim signoff/nelba.toml model --corner tt,slow,fast` gave the previous release's figures to the last digit.

## 34. A select check passed on a source it could not read

The first select check of the ac bench counted the units from the select sources' values (`@vcu2[dc]`) and stopped the run when the count differed from the block's. In the known-answer test with the u34 source renamed, the vector could not be made, the `let` failed, and ngspice's `if` on the missing vector was false, so the deck went on and printed figures at two units as four. Every select check now sets its count to 0 (and the requested count to -1) before computing it, so that a check that cannot read a level stops the run (tests/measure/ac_test.tcl, case "control renamed").

## 35. The requested unit count was 3 plus 4e-16

The macro and core decks compare the selected count with the bench's count node, a pwl source at the requested count. At three units cmfb stopped with "unit selects do not match the requested count" although both read 3: v(count) was 3.000000000000000444, and `ne` compares exactly. The checks now stop only when the two differ by more than 0.5.

## 36. The logic bench checked the four-unit gain at three units

After the three-unit code was added to the f0 sweep of tests/logic/ctrl_tb.sv, the unity-gain check at the four-unit f0 ran with the code left at 3 and failed at -1.35 dB. The check now sets the code to four units first; with it the bench gives 0 failures, with f0 of 940.7, 1876.6, 3740.0 and 2808.4 Hz at one, two, four and three units.

## 37. vgb missed its 40 us with eight transconductors

On the channel's lines (benches/bias_ch4.sp, two cores) the released bias block settled vgb within 1 % in 15.9, 46.2 and 35.7 us at tt, slow and fast, and about 52 to 54 us at slow against a reference level taken at 120 to 130 us, so the bench's first reference, 60 to 65 us after power-down, had understated it. vgb follows vbp, which follows vbn, and vbn was the slow line: at ss the 2 Mohm string kept dn under the threshold of the wake follower XMH, so only ibias charged the 16 pF of vbn, and at ff the vbp helper's charge overshot vbn by 33 % and drained only through the string. No single string length passed both corners (schematic runs at slow and fast: 58.7 and 20.9 us at 1 Mohm, 51.9 and 38.6 us at 2 Mohm, 44.0 and 48.4 us at 3 Mohm), and doubling the replica OTA's tail alone took slow from 31.7 to 26.7 us. A string bypass gated by vdd or by vbp failed at slow (44 to 79 us), because both gates are high while vbn starts low and the bypass cut the follower short. The fourth attempt was a 6 Mohm string, an NMOS bypass of it gated by vgb, which starts at vss and sits 0.45 V above vbn only at ff, and the doubled tail: 28.2, 20.8 and 8.2 us with eight transconductors, and 19.4, 21.9 and 15.4 us with four. A first bypass of 16 um by 2 um raised f0 at fast by 0.3 %, its gate leakage from vgb adding to the ibias diode's current, and a quarter of that gate area brought it to 0.08 %. The clean-clone run of that design then failed: at slow two of the forty mismatch samples of the ac bench and the model bench's one-unit block run found no operating point (gmin stepping, source stepping and the transient start failed, with singular matrices at a bias node and at an off unit's floating drain), so the locked row f0_1u_mismatch_corners and the rows model_f0 and model_gm_unit had no value there, and the bias-diode fault could catch nothing. A run with the bypass's gate tied off converged at once, which points at the bypass. The bias block was returned to its released design, and the channel's vgb settling stands in signoff/pending with these four attempts.

## 38. The taller bias block stopped the floorplan

The bias block of entry 37's fourth attempt grew 8.7 um (four more tail bottoms split a row), and layout/nelba_top.py stopped on its check that the bias block clears the lowest transconductor. The block was placed 8.7 um lower, and the macro's DRC and LVS passed (1071 devices). With the bias block returned to its released design, the placement went back too.

## 39. The channel's operating point

With the logic in the netlist, the whole channel's operating point did not converge at two or more units (gmin stepping, source stepping and the transient start failed; the single macro behaves the same at four units), and at one unit both flip-flops settled in their reset state. Node sets on the latches, the selects or the analog nodes did not help. The channel's AC and noise decks therefore run its bias block and two cores with the bench include's control levels, as the macro's own ac, noise and cmfb decks run one core, and the decode is checked in the channel's transients. At slow that netlist needed the ac deck's node sets. With the string bypass of entry 37 it found no operating point at tt with the sparse solver (a singular matrix at the floating drain of an off unit in the second core), and the fallback transient start of 10 us ended 0.2 V off vcm without an error. KLU converged there, but ngspice's .noise refuses it. With the bias block returned to its released design the sparse solver converges again, and ch4_noise now stops unless both cores sit within 10 mV of vcm, so that a fallback that ends off the operating point gives no figure.

## 40. The channel's start transient entered its distortion window

The two equal sections make the channel's start transient decay as t exp(-pi f0 t). Integrated over 2.5 to 4.5 ms, as the macro's thd bench does, the channel's THD read -53.4 dB at slow against -63.1 dB over 4.5 to 6.5 ms. benches/ch4_thd.sp integrates over the later window and prints the earlier one beside it.

## 41. The channel's power-down run stopped at the seventh clock rise

benches/ch4_pd.sp wakes the channel and takes en low at 250 us. With the clock running on, it stopped with "timestep too small" at the seventh clk rise (218.6 us) at fast, the stop that the bench include records at slow. The clock now stops after its sixth rise, as in the include, because in power-down the logic's supply is off and the clock reaches only unpowered gates.

## 42. The channel's peak gain misses at fast

The channel's peak gain at one unit is -1.39 dB at fast against -1 to 1 dB. One core alone peaks at -0.63 dB there (Q 0.95), so two cores give -1.26 dB before the second core's input wells load the first, which peaks at -0.78 dB. Meeting the row needs a core that holds its peak gain within 0.5 dB at ff and 70 C. No attempt was made, and the row stands in signoff/pending.

## 43. A corner of the transconductor's first slice lay beyond a substrate tie

Rows 3 to 5 of a unit slice hold two 16.7 um devices with one ptap at the right end. In the inner slices the neighbouring slice's ptap sits 8 um to the left, but the first slice had only the ring's side bar and the dummy column, about 20 um away, and a strip of N+ Activ 0.6 um wide in row 4 lay up to 20.26 um from its nearest tie (LU.b). The kit's deck did not flag it, since other parts of the same shape lie near a tie. Each substrate row without end dummies now starts with a ptap left of the first slice, joined to the ring, and layout/latchup.py measures every point of N+ Activ on every drawn cell (doc/layout.md, section 6).
