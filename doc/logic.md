# Nelba control logic

## 1. Design

The control logic releases the filter's integrators after a wake-up and decodes the unit count. It is written in SystemVerilog (logic/nelba_ctrl.sv) and synthesised by Yosys onto the kit's sg13g2 standard cells, and the transistor-level benches include the generated SPICE netlist. It runs on the switched supply vddl of the power block, which is described in the power domain's datasheet, so that its thin-oxide cells hold no supply in power-down.

Two flip-flops form an enable synchroniser whose first stage samples a constant 1. Both are held in asynchronous reset while rst_n is low, and the power block holds rst_n low in power-down and for the reset delay D after en rises, until vddl has settled. rdy is asserted at the second rising clk edge after rst_n rises, and hold is its complement. units[1:0] is decoded by gates alone, so a unit change while running takes effect at once. Code 3 is reserved and acts as code 2.

The first cut's clock gate is gone. With the cells unpowered in power-down it would save nothing, and pd is made from en by the power block.

## 2. Pins

The subcircuit pins are listed below in the order of the generated .subckt line.

| Pin | Direction | Function |
|---|---|---|
| clk | in | 32.768 kHz always-on clock, used only for the wake-up |
| rst_n | in | asynchronous reset, active low, from the power block |
| units0, units1 | in | unit count code, units[0] and units[1] |
| hold | out | integrator hold, !rdy |
| u2 | out | unit 2 on, codes 1, 2 and 3 |
| u34 | out | units 3 and 4 on, codes 2 and 3 |
| rdy | out | 1 once the integrators are released |
| vdd, vss | supply | vddl and vss of the macro |

Every output reaches the core through the power block's isolation, which holds hold at 1 and u2, u34 and rdy at 0 while rst_n is low.

## 3. Timing

The reset release can fall anywhere in a clk period, and only the first flip-flop can see it close to a clock edge. The second flip-flop has a whole period to settle. The delay from rst_n to rdy is between one and two clk periods (30.5 to 61 us), so the delay from en to rdy is D plus 30.5 to 61 us. With en 1 us after a clk rise it is 60.04 us at tt, ss and ff, from the runs of section 6.

## 4. Cells

The mapped netlist contains six cells, listed in the following table with the Liberty area at typical, 1.2 V and 25 C.

| Cell | Count | Area (um2) | Use |
|---|---|---|---|
| sg13g2_dfrbpq_1 | 2 | 98.0 | enable synchroniser |
| sg13g2_inv_1 | 1 | 5.4 | hold |
| sg13g2_or2_1 | 1 | 9.1 | u2 |
| sg13g2_buf_1 | 1 | 7.3 | u34 |
| sg13g2_tiehi | 1 | 7.3 | first-stage data |
| total | 6 | 127.0 | |

u34 is units[1] itself, and the buffer is placed because a subcircuit cannot join two of its own pins.

## 5. Netlist generation

`make logic` runs logic/synth.tcl in Yosys and writes build/logic/nelba_ctrl.v and build/logic/nelba_ctrl.spice. The script fails unless exactly two flip-flops are mapped, no clock gate and no generic cell is left. Yosys's own write_spice orders cell pins as the Liberty does and leaves out the supplies, which does not match the kit's subcircuits. logic/spice_netlist.tcl therefore writes the netlist from the Yosys JSON and takes every pin order from the .subckt lines of the kit's sg13g2_stdcell.spice. It stops on a cell the kit lacks, on a fill or decap cell, on an unconnected input and on a pin tied to an unknown value. The netlist does not include the kit's cell library, which every deck includes itself.

## 6. Simulation

The reset test (tests/logic/ctrl_reset_tb.sv, run by scripts/ctrl_reset.tcl) runs on the RTL and on the gate-level netlist with the kit's sg13g2_udp.v and sg13g2_stdcell.v in Icarus. rst_n starts unknown and falls, as the power block drives it while vddl settles, because the RTL flip-flops reset on that edge and the kit's models on its level. The test holds rst_n low through every unit code with clk running and stopped at either level, releases it, changes the units while running, resets again and releases once more just after a clk rise with clk then stopped. It prints `unknown_outputs = N`, the number of outputs seen unknown after reset, and exits with an error unless N is 0. It also fails when rdy rises at any clk edge but the second after rst_n, or when u2 or u34 differs from the decode. Both views give 0 unknown outputs and 0 sequence errors. Icarus prints "sorry: ifnone with an edge-sensitive path is not supported" for several kit cells and ignores those timing paths, which does not affect this zero-delay simulation.

The wake-up cases run the power block and the logic at transistor level, with lumped capacitors for the gate loads of the bias block and the core and four units selected. They take clk, en and units from the benches' shared include, with 1 ns edges through 1 kohm, and the power block and logic from benches/wake_cases.inc, under the simulator options of the sign-off configuration. `make wake-cases` runs them by `signoff sim logic/wake_cases.toml` (benches/wake_cases*.sp) at tt, ss and ff. In the first deck vddl starts charged, as a previous power-down leaves it, and each flip-flop's storage nodes (net4 and net6 of the master latch, net5 and net2 of the slave) are set by .ic to the state under test. en rises 1 us after a clk rise. The following table gives the clk rise at which rdy rose, counted from rst_n, in each start state.

| Start state (second, first stage) | tt, 1.0 V, 27 C | ss, 0.9 V, 0 C | ff, 1.1 V, 70 C |
|---|---|---|---|
| 0, 0 | 2 | 2 | 2 |
| 0, 1 | 2 | 2 | 2 |
| 1, 0 | 2 | 2 | 2 |
| 1, 1 | 2 | 2 | 2 |

Both stages read below 0.2 mV before en rises in every state and corner, and en to rst_n was 11.04 us at tt, 19.16 us at ss and 8.70 us at ff. With one unit selected instead of four, the start from state (1, 1) at ff kicked rdy to 1.37 V for 2.6 ns as the forced state was released at the first time step, while vddl fell from 1.1 to 0.985 V. That start is not one that the circuit can reach, since vddl and the flip-flops' nodes are forced together, so the decks select four units, as the plan's wake-up case does.

The two other decks give the following results. In the first, en is high for 3 us, shorter than D at every corner, and rises again at 150 us. In the second, clk stops low at 115 us, between the first and the second clk rise after rst_n.

| Case | tt, 1.0 V, 27 C | ss, 0.9 V, 0 C | ff, 1.1 V, 70 C |
|---|---|---|---|
| 3 us en pulse, peak of rst_n | no value, see below | no value | 6.8 mV |
| 3 us en pulse, peak of rdy | no value | no value | 0.11 mV |
| 3 us en pulse, then wake-up, rdy at clk rise | no value | no value | 2 |
| clk stopped, peak of rdy | 0.008 mV | 0.005 mV | 0.015 mV |
| clk stopped, lowest hold | 0.9999 V | 0.8999 V | 1.0998 V |
| clk stopped, first stage | 1 | 1 | 1 |

The short-pulse deck at tt and at ss stopped with "timestep too small" at the first step of the seventh clk rise (218.6 us), the stop that section 7 describes, because its second wake-up needs the clock until after that rise. Those two cases have no value and stay in the set as misses, and `make wake-cases` ends with an error. The runs are in build/signoff/wake_cases and build/signoff/wake_cases_other.

## 7. Numerics

The kit cells' internal charges are a few fC, below ngspice's default charge tolerance chgtol of 1e-14 C, so the local truncation error never limits the time step at a clk edge. With 10 ns clk edges through 1 kohm the step then spanned the edge, and the second flip-flop took the first one's new state in the same step, so rdy rose at the first clk rise after the reset, or at a falling edge. This was found in stand-alone ngspice decks of the two flip-flops at ff, 1.1 V and 70 C with the netlist of section 5. A run with a 0.1 ns maximum step and reltol of 1e-5 put rdy at the second clk rise where the default step put it at the first, so the error was the solver's and not the cells'. abstol of 1e-13 to 1e-15 left the error. A maximum step of 1 or 2 ns, 1 ns clk edges, trtol of 1, or chgtol of 5e-15 C or below each put rdy at the second clk rise at ff, and chgtol of 1e-15 C did so at all three corners.

The sign-off configuration therefore sets chgtol to 1e-16 C and trtol to 1 for every bench, and the benches drive clk, en and units with 1 ns edges, inside the 2.5 ns transition for which the kit's library is characterised. The whole macro also stopped with "timestep too small" where the reset delay's ramp crosses the power block's first inverter, whatever the solver options, until the power block's nets carried their 5 fF wire estimates. The message names an unrelated node (pgr, vcmbuf or clk), the first of the netlist's order, and not where the solver failed. At ss, runs with the clock running on stopped at the first step of the seventh clk rise (218.6 us), and ran through when every edge was moved by 0.5 us or given 2 ns, so that stop depended on where an edge fell among the solver's time points. The benches of the macro stop clk low after its sixth rise, two rises after the latest release, and the logic holds its state without it. The power-down bench keeps clk running.
