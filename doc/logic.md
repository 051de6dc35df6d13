# Nelba control logic

## 1. Design

The control logic powers the filter down, releases its integrators after a wake-up and decodes the unit count. It is written in SystemVerilog (logic/nelba_ctrl.sv) and synthesised by Yosys onto the kit's sg13g2 standard cells. The transistor-level benches include the generated SPICE netlist.

pd is the complement of en. Two flip-flops form an enable synchroniser whose first stage samples a constant 1. Both are held in asynchronous reset while en is low, so rdy falls and hold rises as soon as en falls. After en rises, rdy is asserted at the second rising edge of the gated clock and hold is its complement. units[1:0] is decoded by gates alone and works in power-down too, so the selected units start together with the bias.

The flip-flops are clocked through the kit's latch-based clock gate (sg13g2_lgcp_1), which en opens. Its latch is transparent while clk is low, so the gated clock carries only whole clk pulses for any timing of en. The cell is instantiated in the source because the Liberty marks it dont_use, so a mapper never selects it. A behavioural model of the cell, compiled only when SYNTHESIS is not defined, serves the RTL simulation.

## 2. Pins

The subcircuit pins are listed below in the order of the generated .subckt line.

| Pin | Direction | Function |
|---|---|---|
| clk | in | 32.768 kHz always-on clock, used only for the wake-up |
| en | in | 1 runs the filter, 0 powers it down |
| units0, units1 | in | unit count code, units[0] and units[1] |
| pd | out | power-down, !en |
| hold | out | integrator hold, !rdy |
| u2 | out | units 2 on, codes 1, 2 and 3 |
| u34 | out | units 3 and 4 on, codes 2 and 3 |
| rdy | out | 1 once the integrators are released |
| vdd, vss | supply | 0.9 to 1.1 V |

## 3. Timing

The first whole clk pulse that the gate passes after en rises is edge one, and rdy rises at edge two. The delay from en to rdy is therefore between one and two clk periods (30.5 to 61 us), plus the gate's setup when en rises just before a clk edge. Only the first flip-flop can see a reset release close to a gated edge, and the second has a whole period to settle.

The following table gives the transistor-level delays with clk and en driven through 1 kohm with 10 ns edges, en rising 1 us after a clk rise and 20 fF on every output.

| Quantity | tt, 1.0 V, 27 C | ss, 0.9 V, 0 C | ff, 1.1 V, 70 C |
|---|---|---|---|
| en to rdy | 60.036 us | 60.038 us | 60.036 us |
| second clk rise to rdy | 1.3 ns | 3.0 ns | 0.8 ns |
| en rise to pd fall | 1.2 ns | 2.4 ns | 0.6 ns |
| en fall to rdy fall | 1.7 ns | 3.3 ns | 0.9 ns |
| en fall to hold rise | 1.9 ns | 3.7 ns | 1.0 ns |

At ss, 0.9 V and 0 C the gate passes the next clk rise when en reaches its pin at least 1.5 ns ahead of the clk pin, and defers to the following rise otherwise. Every gated pulse in a sweep of en from 5 ns before to 1 ns after the clk edge was a whole half period wide. The kit's Liberty has no corner at 0.9 V, so these runs at ss are what show the logic working there.

## 4. Cells

The mapped netlist contains eight cells, listed in the following table with the Liberty area at typical, 1.2 V and 25 C.

| Cell | Count | Area (um2) | Use |
|---|---|---|---|
| sg13g2_lgcp_1 | 1 | 27.2 | clock gate |
| sg13g2_dfrbpq_1 | 2 | 98.0 | enable synchroniser |
| sg13g2_inv_1 | 2 | 10.9 | pd and hold |
| sg13g2_or2_1 | 1 | 9.1 | u2 |
| sg13g2_buf_1 | 1 | 7.3 | u34 |
| sg13g2_tiehi | 1 | 7.3 | first-stage data |
| total | 8 | 159.7 | |

u34 is units[1] itself, and the buffer is placed because a subcircuit cannot join two of its own pins.

## 5. Netlist generation

`make logic` runs logic/synth.tcl in Yosys and writes build/logic/nelba_ctrl.v and build/logic/nelba_ctrl.spice. The script fails unless exactly two flip-flops and one clock gate are mapped and no generic cell is left. Yosys's own write_spice orders cell pins as the Liberty does and leaves out the supplies, which does not match the kit's subcircuits (sg13g2_lgcp_1 is GCLK CLK GATE in the kit and CLK GATE GCLK in the Liberty). logic/spice_netlist.tcl therefore writes the netlist from the Yosys JSON and takes every pin order from the .subckt lines of the kit's sg13g2_stdcell.spice. It stops on a cell the kit lacks, on a fill or decap cell, on an unconnected input and on a pin tied to an unknown value. The netlist does not include the kit's cell library, which every deck includes itself.

## 6. Simulation

The gate-level netlist is simulated in Icarus with the kit's sg13g2_udp.v and sg13g2_stdcell.v. Icarus prints "sorry: ifnone with an edge-sensitive path is not supported" for several kit cells and ignores those timing paths, which does not affect this zero-delay simulation.

The RTL flip-flops reset on the falling edge of en, while the kit's models reset on its level. A testbench must therefore start en unknown and drive it to 0, as the power-on reset does while vdd ramps. An en that is 0 from its declaration leaves rdy and hold unknown in the RTL until the first wake-up.

The reset test (tests/logic/ctrl_reset_tb.sv) holds en low through every unit code with clk running and stopped at either level, then wakes the logic and powers it down again. It prints `unknown_outputs = N`, the number of outputs seen unknown after reset, and exits with an error unless N is 0. It runs on the RTL with

```
iverilog -g2012 -s ctrl_reset_tb -o ctrl_reset.vvp tests/logic/ctrl_reset_tb.sv logic/nelba_ctrl.sv
vvp -n ctrl_reset.vvp
```

and on the gate-level netlist with the kit's two model files in place of logic/nelba_ctrl.sv.

## 7. Supply current

The following table gives the average vdd current over whole clk periods, with clk running and units at 1.

| Corner | en = 0 | en = 1, rdy = 1 |
|---|---|---|
| tt, 1.0 V, 27 C | 1.45 nA | 3.16 nA |
| ss, 0.9 V, 0 C | 0.31 nA | 1.51 nA |
| ff, 1.1 V, 70 C | 38.0 nA | 52.7 nA |

The clock energy that the gate still draws in power-down is about 0.5 nA at tt, and the rest is leakage. At ff, 1.1 V and 70 C the power-down current is 6.3 times the 6 nA share of the logic and is larger than the specification's 20 nA power-down limit for the whole macro. This budget is not met.

The operating-point leakage of single cells at ff, 1.1 V and 70 C explains the figure. It is given in the following table.

| Cell | State | Leakage |
|---|---|---|
| sg13g2_dfrbpq_1 | in reset or running | 9.4 to 10.4 nA |
| sg13g2_lgcp_1 | gate closed, clk low or high | 8.4 to 11.1 nA |
| sg13g2_or2_1 | inputs 00 or 10 | 2.4 to 3.4 nA |
| sg13g2_buf_1 | input 0 or 1 | 2.6 to 2.9 nA |
| sg13g2_inv_1 | input 0 or 1 | 0.7 to 2.3 nA |
| sg13g2_tiehi | | 0.15 nA |

The architecture's budget took 1 to 2.5 nA a flip-flop from the Liberty, whose corners pair the fast process with -40 C and the slow process with 125 C, so none of them is fast and hot. The sg13_lv devices leak about 1 nA (NMOS) and 2 nA (PMOS) per um of width at ff and 70 C, and the cells leak about 40 times what they do at tt and 27 C. The gates that must stay on in power-down (pd, hold and the decode) come to 6 to 9 nA, so no reduction of the kit cells used here reaches 6 nA. A fix needs an architecture change, for example always-on gates built from sg13_hv devices, whose off current at ff and 70 C is below 10 pA per um, or a supply switch that removes the synchroniser and clock gate in power-down behind isolation of rdy.

## 8. Records

The transistor-level figures in sections 3 and 7 come from stand-alone ngspice transients of build/logic/nelba_ctrl.spice with the kit's sg13g2_stdcell.spice and cornerMOSlv.lib, 410 us long, with the currents averaged over two clk periods running and four in power-down. The cell leakages come from one operating point per cell state at the same corner. These decks are not yet among the project's benches.
