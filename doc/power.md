# Nelba power domain

## 1. Design

The power block (spice/nelba_pwr.spice) turns en into the power-down signal pd, switches the logic's supply, releases the logic's reset once that supply has settled and isolates the logic's outputs until then. Every device that stays powered on vdd is a thick-oxide sg13_hv device, whose off current at ff and 70 C is a few pA a micrometre. The kit's thin-oxide cells leak 1 to 11 nA each there, so the logic sits on its own supply vddl, which a sg13_hv_pmos header removes in power-down.

An inverter makes pd from en, so power-down is asserted within nanoseconds of en falling and does not depend on the logic. A second inverter makes u1 = !pd, which drives unit 1's switches in every transconductor, so that unit 1 opens in power-down as the others do. The header's gate is pd, and vddl is decoupled by 1 pF of cap_cmim.

The reset delay D is a 0.5 pF cap_cmim charged from vddl through four sg13_lv_pmos of 0.3 by 40 um in series, whose gates are pd. Its current comes from a long thin-oxide channel, because a thick-oxide device has under 0.1 V of overdrive at ss and 0.9 V and would spread D tenfold over the corners. Because the ramp is fed from vddl, D cannot start before vddl is up. A thick-oxide nMOS empties the ramp in power-down. Three thick-oxide inverters square the ramp's crossing, and a NOR with pd gives rst_n, so rst_n falls at once with pd and rises D after en.

The isolation gates are thick-oxide NAND and NOR gates on vdd. While rst_n is low they hold hold at 1 and u2, u34 and rdy at 0, whatever level the unpowered logic leaves on its outputs. Each select is gated on its own, so the three-unit code (u2 low, u34 high) passes the isolation as the other codes do, and the block needed no change for it.

## 2. Ports

The subcircuit has the following ports.

| Port | Direction | Function |
|---|---|---|
| en | in | macro pin, 1 runs the filter |
| pd | out | power-down, !en, to the bias block and the core's clamps |
| u1 | out | unit 1 select, !pd |
| vddl | out | switched logic supply |
| rst_n | out | logic reset, low in power-down and for D after en rises |
| iso | out | isolation, !rst_n |
| logic_hold, logic_u2, logic_u34, logic_rdy | in | the logic's outputs, on vddl |
| hold, u2, u34, rdy | out | isolated outputs on vdd |
| vdd, vss | supply | 0.9 to 1.1 V |

## 3. Sequence

The following table gives the state of each signal. The synchroniser is described in the logic's datasheet.

| Event | pd | vddl | rst_n | hold | u2, u34 | rdy |
|---|---|---|---|---|---|---|
| en low | 1 at once | off | 0 at once | 1 | 0 | 0 |
| en rises | 0 at once | settles in under 0.1 us | rises after D | 1 | decoded after D | 0 |
| second clk rise after rst_n | 0 | on | 1 | 0 | decoded | 1 |
| units change while running | 0 | on | 1 | 0 | at once | 1 |
| units = 3 | 0 | on | 1 | 0 | u2 0, u34 1 | 1 |
| en pulse shorter than D | 1 again | off again | stays 0 | 1 | 0 | 0 |
| clk stopped during wake-up | 0 | on | 1 | stays 1 | decoded | stays 0 |

## 4. Reset delay and wake-up

The following table gives D (en to rst_n), the settling of vddl within 1 % of vdd, en to rdy and the wake-up time (en to the output common mode within 10 mV, last exit from the band), with en rising 1 us after a clk rise and ibias from the benches' reference (the datasheet, section 6). The figures come from the wake bench in the clean-clone CI run of this release (`signoff run signoff/nelba.toml`), with the power switch, bias block, transconductors, capacitors and the logic's routed block simulated from their extracted layouts.

| Quantity | tt, 1.0 V, 27 C | ss, 0.9 V, 0 C | ff, 1.1 V, 70 C |
|---|---|---|---|
| D | 9.58 us | 16.46 us | 7.69 us |
| vddl within 1 % | 0.038 us | 0.099 us | 0.023 us |
| en to rdy | 60.04 us | 60.05 us | 60.04 us |
| wake-up, one unit | 7.17 us | 37.56 us | 17.42 us |
| wake-up, four units | 13.77 us | 28.66 us | 12.47 us |

D spreads 2.1:1 over the corners. It is under the 20 us that the wake-up budget allows at ss and about 330 times the settling of vddl at ff. The ramp capacitor is 0.5 pF: with 0.6 pF the drawn cell gave D = 20.69 us at ss, because every fF of wiring on dlyb, the first inverter's output, adds about 0.3 us there (design failures note, entry 25). The power switch's own bench gives the same D on the drawn cell alone, and 8.82, 14.72 and 7.20 us on its schematic (doc/layout.md, section 4). The output common mode settles before rdy, because the hold switches short each integrator across and leave the common mode to its loops. The six fixed-seed mismatch samples of the same run, at tt and four units (the row wake_mismatch), gave a wake-up of 13.67 to 14.17 us and D of 9.49 to 9.93 us. They draw differently from the previous release's samples, since the routed logic's transistors take part in the draw and its cells changed with the three-unit decode.

## 5. Power-down current

The following table gives the average supply current over three clk periods with en low, clk running, four units selected and the inputs held at 0.45 V, with the power switch, bias block, transconductors, capacitors and the logic's routed block simulated from their extracted layouts. The fast column comes from the pd bench in the clean-clone CI run of this release, and the tt and ss columns from `signoff sim signoff/nelba.toml pd --corner tt,slow --samples 0` on the same design. The bench wires a second copy of the macro from its blocks, each on its own ammeter. The power block's share includes the gate current that its hold output drives into the core's thin-oxide hold switches.

| Share | tt, 1.0 V, 27 C | ss, 0.9 V, 0 C | ff, 1.1 V, 70 C |
|---|---|---|---|
| macro from vdd (i_pd_na) | 1.09 nA | 0.46 nA | 8.16 nA |
| filter core | 0.55 nA | 0.19 nA | 4.99 nA |
| bias | 0.20 nA | 0.11 nA | 1.16 nA |
| power block | 0.34 nA | 0.16 nA | 1.89 nA |
| logic on vddl (i_logic_na) | 0.005 nA | -0.001 nA | 0.124 nA |
| ibias pin | -0.007 nA | -0.003 nA | -0.014 nA |
| each input pin | 0.003 nA | 0.002 nA | 0.132 nA |
| input well margin | 372.6 mV | 368.7 mV | 371.3 mV |

The macro meets the specification's 20 nA at ff and 70 C and the design target of 10 nA. A first version with thin-oxide NMOS in the transconductors' select inverters drew 46.07 nA there, 38 nA of it in those twelve devices (3.2 nA each with 1.1 V across them), and they are now thick oxide. A stand-alone operating point of the power block and the logic gave 0.18 nA from vdd at ff and 70 C, so the rest of the block's share is gate current into the thin-oxide hold switches. The figures include the 1 pS that the sign-off configuration puts from every node to ground.
