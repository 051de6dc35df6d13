# Nelba control logic flow

## 1. Design

The control logic (logic/nelba_ctrl.sv) is placed and routed as a hard macro by the stock OpenROAD-flow-scripts (ORFS) flow of the ihp-sg13g2 platform in /opt/orfs/flow. scripts/ctrl_flow.tcl runs the flow's `finish` target once, which covers synthesis in Yosys with its built-in slang front end, floorplan, placement, clock tree synthesis, global and detailed routing, fill, OpenRCX extraction and the GDS. It then reads the final layout in OpenROAD, times it at the kit's slow and fast Liberty corners, and prints the figures of section 4. The flow's design configuration is in logic/flow/.

`make build` runs the flow under build/ctrl_flow (logic/Makefile.inc), and the project's views of the logic are written from its results: the gate netlist build/logic/nelba_ctrl.v and the SPICE netlist build/logic/nelba_ctrl.spice from the final netlist 6_final.v, and build/layout/nelba_ctrl.gds from 6_final.gds with the pins named as in the SPICE netlist (section 5 of the logic datasheet, doc/logic.md). The routed netlist, with its port buffers and clock tree, is thus the one that the Icarus reset test runs, and the sign-off extracts the routed GDS for every transistor bench. The flow's own LVS and KLayout DRC targets are not run. The kit's DRC deck, netgen's match and Magic's extraction run on the routed block through signoff, as section 6 gives.

Run under the sign-off (bench ctrl_flow, where SIGNOFF_DIR is set), the script runs the whole flow again in the run's folder and then fails unless its 6_final.v and 6_final.def equal those under build/ctrl_flow, so that the slack and violations that the rows judge are those of the block that the benches simulate and the macro places. Two runs, under build/ctrl_flow of two copies of the project, gave equal 6_final.v and 6_final.def; the GDS files differ only in their time stamp.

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

The following table gives the figures of `signoff sim signoff/nelba.toml ctrl_flow --corner tt`, run after `make logic`, which had run the same flow under build/ctrl_flow with equal figures. The bench took 49 s, of which the flow took 0.8 min as the script counts it, and its 6_final.v and 6_final.def equalled those of the build. The block is the one with the three-unit decode (u2 an exclusive or).

| Figure | Slow | Fast | Printed |
|---|---|---|---|
| setup slack (ns) | 18310.09 | 18310.36 | setup_slack_ns = 18310.0861 |
| hold slack (ns) | 0.239 | 0.100 | hold_slack_ns = 0.1003 |
| detailed-route violations | | | route_violations = 0 |

The worst setup path runs from units[1:0] to u2 through both port budgets. The worst hold path runs from the first flip-flop to the second at the fast corner. The violation count is the detailed router's last in 5_2_route.log. The router skips the tech LEF's LEF58_ENCLOSURE rules without a cut class (DRT-0349), so the count does not cover them; section 6 gives the kit deck's check of them.

The final layout contains the cells listed in the following table, 203 um2 without fill, which is 6 % of the core. The netlists that the project simulates hold the same cells but the fill (section 4 of the logic datasheet, doc/logic.md).

| Cell | Count | Use |
|---|---|---|
| sg13g2_dfrbpq_1 | 2 | enable synchroniser |
| sg13g2_xor2_1 | 1 | u2 |
| sg13g2_inv_1 | 1 | hold |
| sg13g2_tiehi | 1 | first-stage data |
| sg13g2_buf_2 | 3 | clock tree |
| sg13g2_buf_1 | 7 | port buffers |
| sg13g2_fill_1, sg13g2_fill_2 | 878 | fill |

## 5. Outputs

The flow writes under $SIGNOFF_DIR when it is set, and under build/ctrl_flow otherwise: the flow's work area in orfs/, its log in flow.log and the timing session's output in slack.log. Every run empties orfs/ first. Under `make build` the figures also go to build/ctrl_flow/figures.txt, which is written only when the script succeeds, so that a failed run is made again; `make ctrl-flow` prints that file and reruns the flow only when it is out of date. The script prints each corner's slack as setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns and hold_slack_fast_ns, then route_violations, setup_slack_ns and hold_slack_ns, the worst of the two corners. It exits with an error and prints no figure when a tool, file, report or figure is missing or the flow fails. A negative slack or a violation is printed like any other figure and is judged by the rows ctrl_setup, ctrl_hold and ctrl_route.

## 6. DRC and LVS of the routed block

signoff/nelba_ctrl.toml, a configuration of kind analog, lists the routed block alone with build/layout/nelba_ctrl.gds as its layout, so that `make check` runs the kit's DRC deck, netgen's match and Magic's extraction on the block before the macro places it. Its one row, ctrl_rdy_rises, runs benches/ctrl_block.sp on the extracted block at the three corners: the reset ends between two clk rises, and rdy must follow exactly two rises later, with the decode of code 2 on u2 and u34 and hold low printed beside it. signoff/nelba.toml lists the block with its layout too, so that every bench simulates its extraction, but its kind, models, has no drc check.

A run of `signoff run signoff/nelba_ctrl.toml -j 2` on the block with the three-unit decode gave the following results in 38 s. The clean-clone CI run's figures are in the README.

| Check | Result |
|---|---|
| drc | no violation in the three passes: the kit's deck ihp-sg13g2.drc on the front-end rules and on the metal rules, and sg13g2_maximal.drc (292 rules, 0 errors), among them the endcap enclosures M1.c1 to M5.c1 and V1.c1 to V4.c1 |
| lvs | 120 devices and 10 ports match |
| pex | 410.8 fF of wiring, capacitance only |
| ctrl_rdy_rises | 2 at tt, slow and fast, rdy at 66.04 us |

The detailed router skips the tech LEF's LEF58_ENCLOSURE rules (DRT-0349), which are the endcap enclosures of Cont, Via1 to Via4, TopVia1 and TopVia2. The kit's maximal deck checks M1.c1 to M5.c1 and V1.c1 to V4.c1 and finds none broken, so the flow's configuration needed no change for them. A Metal2 square of 0.24 um placed 0.1 um from the units1 pin in a copy of the GDS failed M2.b and M2.d in the same configuration. Density and antenna rules are not run by signoff: density is left to the whole macro, and the flow's own antenna check after detailed routing (5_2_route.log) found 0 antenna violations. The fill cells hold a floating GatPoly piece each, which the extraction keeps as 878 small floating nets.

