# Nelba control logic

## 1. Design

The control logic releases the filter's integrators after a wake-up and decodes the unit count. It is written in SystemVerilog (logic/nelba_ctrl.sv), synthesised onto the kit's sg13g2 standard cells, placed and routed by the OpenROAD flow of the flow notes (doc/flow.md), which `make build` runs. The routed block is the one that the transistor-level benches simulate, extracted from its GDS, and the one that the macro places. It runs on the switched supply vddl of the power block, which is described in the power domain's datasheet, so that its thin-oxide cells hold no supply in power-down.

Two flip-flops form an enable synchroniser whose first stage samples a constant 1. Both are held in asynchronous reset while rst_n is low, and the power block holds rst_n low in power-down and for the reset delay D after en rises, until vddl has settled. rdy is asserted at the second rising clk edge after rst_n rises, and hold is its complement. units[1:0] is decoded by gates alone, so a unit change while running takes effect at once. Codes 0, 1, 2 and 3 select one, two, four and three units, the last being units 1, 3 and 4, so u2 is units[0] xor units[1] and u34 is units[1].

The first cut's clock gate is gone. With the cells unpowered in power-down it would save nothing, and pd is made from en by the power block.

## 2. Pins

The subcircuit pins are listed below in the order of the generated .subckt line, which is the RTL's, with the pin's label and shape in build/layout/nelba_ctrl.gds. The block is 100 um by 100 um with its origin at the lower left corner. Positions are the label's, in um, and every signal pin is a 0.2 um wide shape reaching 0.72 um into the block from its edge.

| Pin | Direction | Function | Layer | Position |
|---|---|---|---|---|
| clk | in | 32.768 kHz always-on clock, used only for the wake-up | Metal3 | left edge, (0.36, 51.66) |
| rst_n | in | asynchronous reset, active low, from the power block | Metal3 | left edge, (0.36, 50.82) |
| units0 | in | unit count code, units[0] | Metal3 | left edge, (0.36, 49.98) |
| units1 | in | unit count code, units[1] | Metal2 | top edge, (49.44, 99.64) |
| hold | out | integrator hold, !rdy | Metal3 | right edge, (99.64, 51.66) |
| u2 | out | unit 2 on, codes 1 and 2 | Metal2 | top edge, (50.40, 99.64) |
| u34 | out | units 3 and 4 on, codes 2 and 3 | Metal2 | top edge, (51.36, 99.64) |
| rdy | out | 1 once the integrators are released | Metal3 | right edge, (99.64, 50.82) |
| vdd | supply | vddl of the macro | TopMetal1 and TopMetal2 | outer ring, 5 um wide: TopMetal1 x 3.66 to 8.66 and 91.18 to 96.18, TopMetal2 y 6.18 to 11.18 and 90.88 to 95.88 |
| vss | supply | vss of the macro | TopMetal1 and TopMetal2 | inner ring, 5 um wide: TopMetal1 x 10.66 to 15.66 and 84.18 to 89.18, TopMetal2 y 13.18 to 18.18 and 83.88 to 88.88 |

The flow labels the pins units[0], units[1], VDD and VSS. logic/pin_labels.py renames these labels in the copy build/layout/nelba_ctrl.gds to the subcircuit's names and leaves shapes, layers and positions as the flow drew them. On the flow's GDS as it stands, signoff's LVS failed with "the port units0 has no label on a drawn shape of the top cell" and the same for units1. The script stops unless every port of the .subckt line is labelled and no other pin text is left. Each supply net is labelled once on TopMetal1 (at x 6.16 and 13.16, y 51.03) and once on TopMetal2 (at x 49.92, y 8.68 and 15.68), and all its ring sides and core stripes carry pin shapes. The supply stripes across the core (TopMetal1 at x 32.66 to 34.86 and 70.46 to 72.66, TopMetal2 at y 35.18 to 37.38 and 72.98 to 75.18) are pin shapes too.

Every output reaches the core through the power block's isolation, which holds hold at 1 and u2, u34 and rdy at 0 while rst_n is low.

## 3. Timing

The reset release can fall anywhere in a clk period, and only the first flip-flop can see it close to a clock edge. The second flip-flop has a whole period to settle. The delay from rst_n to rdy is between one and two clk periods (30.5 to 61 us), so the delay from en to rdy is D plus 30.5 to 61 us. With en 1 us after a clk rise it is 60.04 us at tt, 60.05 us at ss and 60.04 us at ff on the extracted routed block, from the runs of section 6.

## 4. Cells

The routed netlist contains fifteen cells, listed in the following table with the Liberty area at typical, 1.2 V and 25 C, from build/logic/nelba_ctrl.stat. The layout adds 878 fill cells (sg13g2_fill_1 and sg13g2_fill_2), which hold no device and are left out of the netlists.

| Cell | Count | Area (um2) | Use |
|---|---|---|---|
| sg13g2_dfrbpq_1 | 2 | 98.0 | enable synchroniser |
| sg13g2_inv_1 | 1 | 5.4 | hold |
| sg13g2_xor2_1 | 1 | 14.5 | u2 |
| sg13g2_tiehi | 1 | 7.3 | first-stage data |
| sg13g2_buf_2 | 3 | 27.2 | clock tree |
| sg13g2_buf_1 | 7 | 50.8 | a buffer on every port but clk |
| total | 15 | 203.2 | |

u34 is units[1] through its input and output buffers, and u2 is the exclusive or of both input buffers. With the or gate of the reserved code 3, the flow had added a delay cell on units[1] for hold; the present netlist meets hold without one (section 4 of the flow notes gives the slack).

## 5. Netlist generation

`make build` (or `make logic`) runs scripts/ctrl_flow.tcl under build/ctrl_flow, then writes the project's views of the logic from the flow's results, as logic/Makefile.inc gives. Each is remade when the RTL, the flow's configuration in logic/flow/, the flow script, the kit's Liberty or the writing scripts change.

| File | Written by | From | Read by |
|---|---|---|---|
| build/ctrl_flow/figures.txt | scripts/ctrl_flow.tcl | the flow's run | `make ctrl-flow`; written only when the flow and its timing succeeded |
| build/logic/nelba_ctrl.v | logic/netlist.tcl in Yosys | 6_final.v | scripts/ctrl_reset.tcl (Icarus) |
| build/logic/nelba_ctrl.spice | logic/netlist.tcl and logic/spice_netlist.tcl | 6_final.v | LVS, and the benches under --schematic |
| build/layout/nelba_ctrl.gds | logic/pin_labels.py in KLayout's Python module | 6_final.gds and the .subckt line | the sign-off's extraction, which every bench simulates, and the macro's floorplan |

logic/netlist.tcl reads 6_final.v with the kit's typical Liberty as black boxes. It drops fill cells, which hold no device, and stops on a decap or tap cell, whose devices the layout holds and the schematic would lack; the flow places neither. It fails unless exactly two flip-flops are mapped, no clock gate and no generic cell is left. The flow writes the module's ports in alphabetical order, so the script reads the RTL with read_slang and hands its port order to the SPICE writer, and the .subckt line keeps the order of section 2, which the macro's netlist and the benches call positionally. Yosys's own write_spice orders cell pins as the Liberty does and leaves out the supplies, which does not match the kit's subcircuits. logic/spice_netlist.tcl therefore writes the netlist from the Yosys JSON and takes every pin order from the .subckt lines of the kit's sg13g2_stdcell.spice. It stops on a cell the kit lacks, on a fill or decap cell, on an unconnected input, on a pin tied to an unknown value and on a port order that does not name every port once. The netlist does not include the kit's cell library, which every deck includes itself. Instance and net names are the flow's, cleaned to SPICE: the flip-flops sync[0]$_DFF_PN0_ and sync[1]$_DFF_PN0_ become Xsync_0___DFF_PN0_ and Xsync_1___DFF_PN0_, and the net between them sync_0_ (sync_0 in the extracted netlist).

The synthesis script of the first cut, logic/synth.tcl, is gone: the flow synthesises the logic itself, and no view is made from a separate synthesis any longer.

## 6. Simulation

The reset test (tests/logic/ctrl_reset_tb.sv, run by scripts/ctrl_reset.tcl) runs on the RTL and on the gate-level netlist with the kit's sg13g2_udp.v and sg13g2_stdcell.v in Icarus. rst_n starts unknown and falls, as the power block drives it while vddl settles, because the RTL flip-flops reset on that edge and the kit's models on its level. The test holds rst_n low through every unit code with clk running and stopped at either level, releases it, changes the units while running, resets again and releases once more just after a clk rise with clk then stopped. It prints `unknown_outputs = N`, the number of outputs seen unknown after reset, and exits with an error unless N is 0. It also fails when rdy rises at any clk edge but the second after rst_n, or when u2 or u34 differs from the decode. The gate-level view is the routed netlist of section 5. `signoff sim signoff/nelba.toml ctrl_reset --corner tt` gave unknown_outputs_rtl = 0, unknown_outputs_gates = 0 and no sequence error on it, and `signoff sim signoff/nelba.toml ctrl_tb --corner tt`, the bench around the model with the RTL, gave failures = 0. Icarus prints "sorry: ifnone with an edge-sensitive path is not supported" for several kit cells and ignores those timing paths, which does not affect this zero-delay simulation.

The following table gives the rows of the whole-circuit benches that the logic bears on, with every leaf and the routed logic block simulated from their extracted layouts. Each figure comes from the command given, run on a copy of the project at this design. The earlier figures are those of the synthesised netlist in the clean-clone run of the previous release.

| Row | Command | Figure | Synthesised netlist |
|---|---|---|---|
| wake, worst of 1 and 4 units | `signoff sim signoff/nelba.toml wake --corner tt -j 1` | 13.79 us (7.24 us at one unit), en to rdy 60.04 us | 13.8 us |
| wake_mismatch, six samples at four units | the same run | 13.65 to 14.19 us | 13.7 to 14.2 us |
| logic_pd, logic share of the power-down current | `signoff sim signoff/nelba.toml pd --corner fast` | 0.124 nA (at most 6), macro 8.16 nA | 0.121 nA, macro 8.16 nA |
| ctrl_reset, unknown outputs | `signoff sim signoff/nelba.toml ctrl_reset --corner tt` | 0, RTL and routed gates | 0 |
| ctrl_bench, failures | `signoff sim signoff/nelba.toml ctrl_tb --corner tt` | 0 | 0 |

The wake-up cases run the power block and the logic at transistor level, both from their extracted layouts (the drawn power switch and the routed logic block, Magic, capacitance only), with lumped capacitors for the gate loads of the bias block and the core and four units selected. They take clk, en and units from the benches' shared include, with 1 ns edges through 1 kohm, and the power block and logic from benches/wake_cases.inc, under the simulator options of the sign-off configuration. `make wake-cases` runs them by `signoff sim logic/wake_cases.toml` (benches/wake_cases*.sp) at tt, ss and ff. In the first deck vddl starts charged, as a previous power-down leaves it, and each flip-flop's storage nodes (net4 and net6 of the master latch, net5 and net2 of the slave) are set by .ic to the state under test. The nodes carry the extracted block's names (xctrl.xsync_0___dff_pn0__net5 for net5 of the first stage, xctrl.sync_0 for the net between the stages), so the decks run on the extracted block and not with --schematic. en rises 1 us after a clk rise. The following table gives the clk rise at which rdy rose, counted from rst_n, in each start state.

| Start state (second, first stage) | tt, 1.0 V, 27 C | ss, 0.9 V, 0 C | ff, 1.1 V, 70 C |
|---|---|---|---|
| 0, 0 | 2 | 2 | 2 |
| 0, 1 | 2 | 2 | 2 |
| 1, 0 | 2 | 2 | 2 |
| 1, 1 | 2 | 2 | 2 |

en to rst_n was 9.65 us at tt, 16.55 us at ss and 7.68 us at ff, and en to rdy 60.04, 60.05 and 60.04 us. Before en rises, with rst_n low, both stages read below 0.001 mV at tt and ss and below 8.1 mV at ff. With one unit selected instead of four, the start from state (1, 1) at ff once kicked rdy to 1.37 V for 2.6 ns as the forced state was released at the first time step, while vddl fell from 1.1 to 0.985 V. That start is not one that the circuit can reach, since vddl and the flip-flops' nodes are forced together, so the decks select four units, as the plan's wake-up case does. On the routed block, the start from state (1, 1) at ss stopped at the initial time point until the decks' step argument went from 0.1 us to 1 ns (doc/failures.md, entry 29).

The two other decks give the following results. In the first, en is high for 3 us, shorter than D at every corner, and rises again at 150 us. In the second, clk stops low at 115 us, between the first and the second clk rise after rst_n.

| Case | tt, 1.0 V, 27 C | ss, 0.9 V, 0 C | ff, 1.1 V, 70 C |
|---|---|---|---|
| 3 us en pulse, peak of rst_n | 11.8 mV | no value, see below | no value |
| 3 us en pulse, peak of rdy | 1.97 mV | no value | no value |
| 3 us en pulse, then wake-up, rdy at clk rise | 2 | no value | no value |
| clk stopped, peak of rdy | 0.097 mV | 0.067 mV | 0.87 mV |
| clk stopped, lowest hold | 0.9757 V | 0.8822 V | 1.0719 V |
| clk stopped, first stage | 1 | 1 | 1 |

The short-pulse deck at ss and at ff stopped with "timestep too small" at the first step of the seventh clk rise (218.6 us), the stop that section 7 describes, because its second wake-up needs the clock until after that rise. With the synthesised netlist of the first cut it had stopped there at tt and ss instead. Those two cases have no value and stay in the set as misses, and `make wake-cases` ends with an error. The figures above come from the two `signoff sim` commands of `make wake-cases`, run with -j 1 in place of -j 2 on a copy of the project at this design. The runs are in build/signoff/wake_cases and build/signoff/wake_cases_other.

## 7. Numerics

The kit cells' internal charges are a few fC, below ngspice's default charge tolerance chgtol of 1e-14 C, so the local truncation error never limits the time step at a clk edge. With 10 ns clk edges through 1 kohm the step then spanned the edge, and the second flip-flop took the first one's new state in the same step, so rdy rose at the first clk rise after the reset, or at a falling edge. This was found in stand-alone ngspice decks of the two flip-flops at ff, 1.1 V and 70 C with the synthesised netlist of the first cut. A run with a 0.1 ns maximum step and reltol of 1e-5 put rdy at the second clk rise where the default step put it at the first, so the error was the solver's and not the cells'. abstol of 1e-13 to 1e-15 left the error. A maximum step of 1 or 2 ns, 1 ns clk edges, trtol of 1, or chgtol of 5e-15 C or below each put rdy at the second clk rise at ff, and chgtol of 1e-15 C did so at all three corners.

The sign-off configuration therefore sets chgtol to 1e-16 C and trtol to 1 for every bench, and the benches drive clk, en and units with 1 ns edges, inside the 2.5 ns transition for which the kit's library is characterised. The whole macro also stopped with "timestep too small" where the reset delay's ramp crosses the power block's first inverter, whatever the solver options, until the power block's nets carried their 5 fF wire estimates. The message names an unrelated node (pgr, vcmbuf or clk), the first of the netlist's order, and not where the solver failed. At ss, runs with the clock running on stopped at the first step of the seventh clk rise (218.6 us), and ran through when every edge was moved by 0.5 us or given 2 ns, so that stop depended on where an edge fell among the solver's time points. The benches of the macro stop clk low after its sixth rise, two rises after the latest release, and the logic holds its state without it. The power-down bench keeps clk running.
