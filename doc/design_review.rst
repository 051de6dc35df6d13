=======================
Nelba design review
=======================

The plan was reviewed before design work, and the review's cases were worked through the design again once the first circuits ran. The table below keeps each failing case, its severity, the fix and the bench that covers it. Benches run at the typical, slow and fast corners unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An off unit, cut at its tail alone, joins outp and outn through its two channels and costs about 2 dB of gain at one unit.
     - high
     - Units 2 to 4 are opened by series switches on tail, pair drains, loads and DDA slice. Gate lines stay connected.
     - ac prints gain and Q at one and four units (gpk_1u_db, q_1u, gpk_4u_db, q_4u) and the channel current of an off unit against an on unit (i_off_pa, i_on_na).
   * - 2
     - The reference current flows from vdd in power-down, 114 nA against 20 nA.
     - high
     - In power-down the ibias diode opens and the pin is tied to vdd, so the reference returns to vdd.
     - pd prints i_pd_na and the pin current i_ibias_pin_na apart, with the reference source on vdd.
   * - 3
     - The common-mode loop measured on one transconductor misses the three parallel DDA loops at bp.
     - high
     - The loop is broken at the DDA gates of the whole core, at bp and at lp, with every DDA active.
     - cmfb prints pm_bp_deg, pm_lp_deg and the worse as pm_deg, at one, two and four units.
   * - 4
     - The forward body bias is also the pair's drain headroom; at 0.1 V the pair leaves saturation at peak swing.
     - high
     - The replica holds the pair source 0.3 vdd above vcm (0.27 to 0.33 V).
     - device prints vsd_peak_v at peak swing; thd runs at fast.
   * - 5
     - The plan's slope factor was taken as 1.14.
     - medium
     - The device bench measured n = 1.22 to 1.26 and gmb/ID of 4.3 to 4.5 S/A in moderate inversion; the budgets were redone from it (see the budget note).
     - device prints gmb_id, n_slope, hd3_pct and gm_unit_ns.
   * - 6
     - A unit change while running disturbs the shared bias lines.
     - medium
     - Series switches leave the gate lines untouched, and units[1:0] is decoded without a register.
     - step steps 1 to 4, 4 to 1 and 2 to 4 units while running and prints ocm_step_mv, the settling times and vbp_step_mv, vbn_step_mv. ctrl_tb checks every unit code while running on the model with the logic's RTL, the decode taking effect at once and rdy held.
   * - 7
     - Power-down clamps could forward-bias the input wells.
     - medium
     - Every node goes to vss in power-down, except vbp and the ibias pin, which go to vdd and face no input well.
     - pd prints the input pin currents and the highest source voltage in an input well against the 0.45 V well (well_margin_mv).
   * - 8
     - The logic's power-down share left out clock energy.
     - medium
     - The logic sits on a supply vddl that a thick-oxide header removes in power-down, and the clock gate was dropped (see 15). With clk running, the logic's share at fast is 0.12 nA.
     - pd prints i_logic_na, and the project row logic_pd holds it at 6 nA at fast.
   * - 9
     - Wake-up at four units loaded the bias lines late.
     - medium
     - units[1:0] is decoded during power-down, so every selected unit starts with the bias.
     - wake at four units with en 1 us after a clk rise prints t_vbp_us, t_vgb_us and t_wake_us.
   * - 10
     - The noise budget left out the low-pass flicker path.
     - medium
     - The pair and load devices were given the area that brings the dynamic range to 57.7 dB at typical and at slow, 58.0 dB at fast.
     - noise prints the spectrum at 10 Hz, 100 Hz, 1 kHz and 10 kHz and the three largest contributors at every corner (see 16).
   * - 11
     - Hold that ties both integrators to vcm shorts every DDA input to its own reference, so the restart common mode is undefined.
     - high
     - Hold shorts outp to outn at each integrator, so the loops hold the common mode during hold. Wake is timed to the last exit from 10 mV around the final level.
     - wake, and the project row wake_mismatch at four units over six mismatch samples.
   * - 12
     - No run uses the extracted transconductor, though the centre-frequency row requires it.
     - high
     - The transconductor is drawn by layout/nelba_gm.py, and every bench of the macro simulates its extracted netlist.
     - signoff/nelba_gm.toml (DRC, LVS, extraction and the Gm of one unit), and ac at every corner on the extracted cell for f0_1u.
   * - 13
     - Transient runs stop at the benches' reference node pgr, at clk edges and at en rising.
     - high
     - pgr was only the first node of ngspice's list. The cause was a charge tolerance above the kit cells' charges, so the step was never limited across clk edges, then a threshold chain with no wire load in the power block. chgtol is 1e-16 C, trtol 1, pin edges 1 ns, the power block carries wire estimates, and the reference with its line capacitance sits in one bench include.
     - thd, wake, power, pd and step at every corner, the six wake and thd mismatch samples, and step_1to4, step_4to1, step_2to4 and wake_mismatch.
   * - 14
     - The operating point fails at ss, 0.9 V, 70 C.
     - high
     - abstol back at the default 1 pA. A 1 pS shunt on every node lets the extracted transconductor's operating point converge at ss, 0.9 V, 0 C.
     - cmfb and ac at every corner and at the crossing hot_slow, which converge by gmin stepping with no transient operating point.
   * - 15
     - Power-down draws 90 nA at the fast corner.
     - high
     - Power domain of thick-oxide devices with a switched logic supply, every unit opened by pd, thick-oxide select inverters.
     - pd at every corner prints the logic, power-block, bias and core shares; pd_current at fast and logic_pd.
   * - 16
     - The noise contributions were listed as unavailable.
     - medium
     - .noise with its summary argument; a script ranks the devices by their sources and fails when they do not add up to the total.
     - noise prints noise_top1_uv to noise_top3_uv with their names; tests/measure checks the ranking. Four sizing attempts toward the stretch row are in the failure notes.
   * - 17
     - bias_settle holds by 0.6 %.
     - medium
     - Shorter vbn string, current-limited vbn helper, a vbp helper and a larger OTA input pair, with the four real transconductors on the lines in the bench.
     - bias at every corner on the extracted transconductor, row bias_settle.
   * - 18
     - The wake-up budget left out the power domain's reset delay.
     - medium
     - The reset delay draws its current from long thin-oxide devices on vddl, 8.4 to 17.4 us over the corners.
     - wake at four units prints t_rst_us, t_vddl_us and t_wake_us at every corner. ctrl_tb checks on the model that rdy rises exactly at the second clk rise after rst_n and within the reset delay and two clk periods of en.
   * - 19
     - The replica loop's stability is shown by no bounded figure.
     - medium
     - The OTA's sense gate is the port rsen, and the loop is broken there.
     - bias prints replica_pm_deg at every corner, locked row replica_pm.

   * - 20
     - The input wells draw a differential conductance of 4.7 nS a transconductor at the fast corner and 70 C, 1.9 % of Gm, where the plan's review put the source-well current far below 1 % of the drain current. It lowers the gain at 1 kHz by 0.5 dB and Q at one unit to 0.953; the model first left it out.
     - low
     - No circuit change: every row still meets its limit at fast. The model carries the conductance as GI_1 and GI_4, fitted from the real part of the input admittance at each corner, loading bp and lp.
     - model prints model_gi_unit_ns at every corner; ac prints q_1u and gpk_1u_db at fast; make records-corners compares the model's gain at 1 kHz with the thd bench's at every corner.
   * - 21
     - The model's distortion cancelled at bp: -89.9 dB against the transistors' -67.5 dB at 200 mVpp, because one odd transfer shared by the four transconductors cancels there, while the transistors' Gm is modulated by the nodes' common mode at twice the signal frequency.
     - medium
     - The model bench fits the Gm change with the input common mode and each node's common-mode fall with its swing from two DC grids at one unit, and the model applies them with the common mode of the node that drives each transconductor.
     - model prints model_kci_per_v, model_kcm2_per_v and model_kcm4_per_v3 at every corner; model_fit_test checks both fits on grids of known terms; thd_nodes prints the transistors' common mode at 2 kHz; make records-corners compares the model's THD with the thd bench's at every corner.

Review of the first release
===========================

The first release was reviewed as built, with its plan for the second release. The table below keeps the findings that the drawn leaves, the mismatch work, the drawn macro, the three-unit mode and the fourth-order channel cover. Its numbers are the review's own, so its 20 is not the row 20 above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - f0 at one unit leaves the window over mismatch at the slow corner: 743.0 to 808.4 Hz over twenty samples, sigma 2.3 %, and up to 1227.9 Hz at fast.
     - high
     - The f0_groups bench found the shared bias path behind it. The ibias diode's and the vbp branch's n-finger bottoms and the vbp diode's p-fingers are now arrays of sixteen of the core's units, and the capacitor unit is 54.2 um a side to centre f0. The bench's reference mirror carries no mismatch, because the reference's tolerance is the chip's. Sigma is now 0.82, 0.87 and 0.82 % at tt, slow and fast on the drawn leaves, with every sample at least 3.1 % inside the window.
     - Locked row f0_1u_mismatch_corners, twenty samples at slow and at fast in every sign-off run; rows f0_1u_mismatch and f0_ratio_mismatch at tt. `make f0-variance` records the share of each device group at the three corners (doc/mismatch.md). Design failures note, entries 23 and 24.
   * - 21
     - Three units are never simulated: the bench include drove a core at units = 3 with four units and a macro with one, and only ac checked its selects.
     - high
     - The logic decodes code 3 as units 1, 3 and 4 (u2 = units[0] xor units[1], u34 = units[1]). The bench include maps three units to the pins 11 and to u2 low, u34 high, and gives the requested count on a node of its own. Every bench that runs a unit count checks u2 and u34 against that count before it measures, prints the count it checked, and stops otherwise.
     - Rows f0_ratio_3u, q_3u, peak_gain_3u (ac), cmfb_pm_3u and wake_3u (the whole macro through the routed logic) at every corner in signoff/nelba.toml; the known-answer tests give each check a mismatched count (tests/measure); ctrl_tb checks every code and changes to and from 3 while running; the Icarus reset test checks the decode on the routed gates. doc/crossings.md, section 3. Design failures note, entries 34 to 36.
   * - 22
     - vgb misses its 40 us settling with eight transconductors: 46.2 us at slow and 35.7 us at fast on the channel's lines, from the released bias block.
     - medium
     - Not fixed. The cause was mostly vbn, which vgb follows through vbp: at ss the short vbn string let the wake helper stop early, and at ff the vbp helper's charge could drain only through the string. Three string lengths, a doubled replica OTA tail and string bypasses gated by vdd, vbp and vgb were tried; the last met 40 us at every corner but broke the operating point of two mismatch samples and of the model's block run at slow, so the bias block stayed as released.
     - Rows ch4_bias_settle and ch4_replica_pm (benches/bias_ch4.sp, eight transconductors) in signoff/nelba_ch4.toml, which stand in signoff/pending where missed; bias_settle and replica_pm with four in signoff/nelba.toml. Design failures note, entries 37 and 38.
   * - 23
     - The drawn logic is not the simulated logic: the flow inserts clock buffers, port buffers and a hold-fix cell (16 cells against the synthesis's 6), and the kit's DRC deck had never run on the routed block, whose router skipped the LEF58_ENCLOSURE rules.
     - high
     - `make build` runs the logic's flow and writes the gate and SPICE netlists from its final netlist and the block's GDS from its final GDS. Every bench simulates the extracted routed block, and the macro places that GDS.
     - signoff/nelba_ctrl.toml runs the kit's DRC deck, LVS and the row ctrl_rdy_rises on the routed block alone; signoff/nelba_top.toml matches the whole macro, logic included, in LVS. In signoff/nelba.toml the wake, thd, pd and power benches and the Icarus reset test run on the routed block, and `make wake-cases` runs the wake-up cases on it (doc/logic.md). Design failures note, entry 29.
   * - 24
     - A larger shared bias path conflicts with one finger geometry: the diode's four fingers carry the whole reference, and larger n-fingers cost the common-mode margin before.
     - medium
     - The diode's fingers keep the core's top device, and each bottom becomes four strings of four of the core's bottoms in series, whose W/L is one bottom's. The diode's share was measured first (1.35 % at slow, the tops under 0.05 %), and CF was made smaller to centre f0.
     - doc/mismatch.md gives the record of the variance by group before and after. The tests/faults/bias_diode_six_fingers.patch fault, redrawn with `make layout`, is caught by model_gm_unit on the drawn bias block.
   * - 25
     - CI will pass its 30 minute aim with four more configurations and forty more ac runs, while the Makefile runs the configurations one after another.
     - medium
     - `make check` runs the whole-circuit configuration on all cores and, beside it on two more, the drawn blocks' configurations and the whole macro's one after another. The ac deck, which the mismatch rows use, drops its own operating point and more than half of its frequency points (28 s a run at tt before, about 21 s on the drawn leaves). With the whole macro drawn, CI no longer fits: the macro's configuration holds its two jobs for 13 minutes (three ac runs and a 4.5 ms transient on the whole extracted macro), and the whole circuit grew by 122 to 254 s with the extracted routed logic in every transient bench.
     - The clean-clone CI time, with each configuration's time, in the README: 2030 s with the macro drawn (1896 s in an earlier run of the same design), 230 s over the aim, and 2242 s with the three-unit mode and the channel, with the runs that grew and by how much.
   * - 26
     - Wake-up and vgb figures hold only for the benches' reference, f0's margin at fast only at the phase zero crossing, and the model's code 3 was documented as four units.
     - low
     - The documents now say so.
     - None, documents only.
   * - 27
     - Part of the transconductor's N+ Activ lies beyond 20 um of a substrate tie (LU.b), in the cell and in each of its four places in the macro, though the kit's deck passes it.
     - high
     - Rows 1 to 5 of the transconductor, which have no end dummies, start with a ptap left of the first slice. A script of the project's own measures LU.b at every point of N+ Activ.
     - `make latchup` (layout/latchup.py) on the drawn leaves, the routed logic and the whole macro, run by `make test`; tests/measure/latchup_test.tcl with its planted fault tests/faults/gm_left_taps.patch. doc/layout.md, section 6. Design failures note, entry 43.
