# Nelba control logic flow

## 1. Design

The control logic (logic/nelba_ctrl.sv) is placed and routed as a hard macro by the stock OpenROAD-flow-scripts (ORFS) flow of the ihp-sg13g2 platform in /opt/orfs/flow. scripts/ctrl_flow.tcl runs the flow's `finish` target once, which covers synthesis in Yosys with its built-in slang front end, floorplan, placement, clock tree synthesis, global and detailed routing, fill, OpenRCX extraction and the GDS. It then reads the final layout in OpenROAD, times it at the kit's slow and fast Liberty corners, and prints the figures of section 4. The flow's design configuration is in logic/flow/.

The flow runs its own synthesis, so the routed netlist (6_final.v) carries port buffers, a clock tree and a hold delay cell, and differs from build/logic/nelba_ctrl.v, which the transistor-level benches include. The flow's LVS and KLayout DRC targets are not run.

## 2. Settings

The flow runs with the platform's defaults except for the settings in the following table.

| Setting | Value | Reason |
|---|---|---|
| SLOW_LIB_FILES, FAST_LIB_FILES | kit's slow_1p08V_125C and fast_1p32V_m40C | the Liberty under PDK_ROOT, which is newer than the platform's copy |
| CORNERS | slow fast | repair at both corners |
| DIE_AREA | 100 by 100 um | core plus the platform's 20 um ring margin |
| CORE_AREA | 59.52 by 56.70 um | the platform's TopMetal1 stripe pair needs 53.6 um of core width |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' pin grid |
| FASTROUTE_TCL | layer adjustment 0.3 | room for the detailed router |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 holds on the clock too |
| CTS_BUF_DISTANCE | 100 um | buffer spacing on the tree's trunk |
| HOLD_SLACK_MARGIN | 0.1 ns | positive hold slack after extraction and derate |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | fill comes after detailed routing, and the decap cells carry Metal1 shapes |
| NUM_CORES | 2 | the machine's cores are shared |

scripts/ctrl_flow.tcl runs the flow's make with MAKEFLAGS and the other variables of a calling make removed. Under `make check`, which runs two configurations in parallel, the flow's make otherwise joined the caller's job server and ran its steps out of order: it stopped at once, with no rule to make 2_1_floorplan.sdc.

The constraints in logic/flow/constraint.sdc are listed in the following table. Port delays count from the clock edge at the clk pin. With budgets of 6.1 us, the clock tree's latency of under 1 ns does not bear on them, so the flow's timing repair after the clock tree runs as shipped.

| Object | Constraint | Reason |
|---|---|---|
| clk | 30517.578 ns period, propagated after the tree | 32.768 kHz always-on clock |
| rst_n, units[1:0] | input delay 0.2 of the period (6103.5 ns) as maximum, 0 as minimum | a fifth of the period is left outside the macro |
| hold, rdy, u2, u34 | output delay 0.2 of the period as maximum, 0 as minimum | a fifth of the period is left outside the macro |
| all inputs | driving cell sg13g2_buf_4 | |
| all outputs | load 10 fF | |
| rst_n | hold and removal false path | the release may fall anywhere in a clk period, and only the first stage, whose input is constant, can see it |
| all paths | derate 0.95 early, 1.05 late, cells and nets | |

## 3. Corners

The kit's stdcell Liberty has a slow corner at 1.08 V and 125 C and a fast corner at 1.32 V and -40 C, and none at 0.9 V, the supply of the project's slow corner. The transistor-level runs at the slow corner (ss, 0.9 V, 0 C, section 6 of the logic datasheet) are what show the logic working at 0.9 V. The setup slack of section 4 is four orders of magnitude above the paths' delays. Both corners use the same parasitics, from the flow's OpenRCX extraction with the platform's nominal rules.

## 4. Figures

The following table gives the figures of `signoff sim signoff/nelba.toml ctrl_flow --corner tt`, run after `make logic`. It took 59 s, of which the flow took 1.0 min as the script counts it. `make ctrl-flow` runs the same script outside the sign-off and writes under build/ctrl_flow.

| Figure | Slow | Fast | Printed |
|---|---|---|---|
| setup slack (ns) | 18309.50 | 18310.11 | setup_slack_ns = 18309.5022 |
| hold slack (ns) | 0.274 | 0.116 | hold_slack_ns = 0.1160 |
| detailed-route violations | | | route_violations = 0 |

The worst setup path runs from units[1:0] to u2 through both port budgets. The worst hold path runs from the first flip-flop to the second at the fast corner. The violation count is the detailed router's last in 5_2_route.log. The router skips the tech LEF's LEF58_ENCLOSURE rules without a cut class (DRT-0349), so the count does not cover them.

The final layout contains the cells listed in the following table, 214 um2 without fill, which is 6 % of the core.

| Cell | Count | Use |
|---|---|---|
| sg13g2_dfrbpq_1 | 2 | enable synchroniser |
| sg13g2_or2_1 | 1 | u2 |
| sg13g2_inv_1 | 1 | hold |
| sg13g2_tiehi | 1 | first-stage data |
| sg13g2_buf_2 | 3 | clock tree |
| sg13g2_buf_1 | 7 | port buffers |
| sg13g2_dlygate4sd3_1 | 1 | hold repair on units[1] |
| sg13g2_fill_1, sg13g2_fill_2 | 875 | fill |

## 5. Outputs

The flow writes under $SIGNOFF_DIR when it is set, and under build/ctrl_flow otherwise: the flow's work area in orfs/, its log in flow.log and the timing session's output in slack.log. Every run empties orfs/ first. The script prints each corner's slack as setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns and hold_slack_fast_ns, then route_violations, setup_slack_ns and hold_slack_ns, the worst of the two corners. It exits with an error and prints no figure when a tool, file, report or figure is missing or the flow fails. A negative slack or a violation is printed like any other figure and is judged by the rows ctrl_setup, ctrl_hold and ctrl_route.
