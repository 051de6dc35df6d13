# Nelba

Nelba is a tunable band-pass channel filter, a hard macro for one channel of a wearable biopotential chip on IHP SG13G2. It is a fully differential gm-C biquad in KHN form with a Q of 1, whose centre frequency steps over 1, 2 and 4 kHz nominal by switching one, two or four parallel units inside every transconductor. Each transconductor is a bulk-driven sg13_lv PMOS pair with a differential-difference common-mode loop, and it is drawn by script and simulated from its extracted netlist. The macro runs from one 0.9 to 1.1 V rail at 4.6 uW with four units, draws 8 nA in power-down at the fast corner, and reaches -67.5 dB of distortion at 200 mVpp and 1 kHz at the typical corner.

## 1. Block diagram

The input transconductor, the damping and feedback transconductors and the second integrator form the two-integrator loop. bp is the output.

```
                 +-------------------- Gm (feedback) <------------+
                 |                                                |
 inp,inn --> Gm (input) --+--> bp (outp,outn) --> Gm (integrator) --> lp
                          |   CF 35.7 pF            CF 35.7 pF
                          +--< Gm (damping) <--+
                          |                    |
                          +--------------------+

 ibias --> bias: vbn, vbp, vgb (replica loop), vcm
 en --> power switch: pd, u1, vddl (header), rst_n (reset delay), isolation
 clk, units --> logic on vddl: hold, u2, u34, rdy --> isolation --> core
```

The blocks are one file each.

| Block | File | Contents |
|---|---|---|
| Transconductor | spice/nelba_gm.spice | four units of a bulk-driven self-cascode PMOS pair, self-cascode NMOS loads and a DDA slice, each unit opened by series switches |
| Transconductor layout | layout/nelba_gm.py | KLayout script that draws nelba_gm from the kit's PCells |
| Bias | spice/nelba_bias.spice | ibias diode, mirror lines, replica loop for vgb, vcm divider, power-down, wake-up helpers |
| Filter core | spice/nelba_bpf.spice | four transconductors, two floating cap_cmim capacitors, hold switches, power-down clamps, wire-load estimates |
| Power switch | spice/nelba_pwr.spice | thick-oxide en inverter, logic supply header, reset delay, output isolation |
| Logic | logic/nelba_ctrl.sv | enable synchroniser and unit decode, synthesised to sg13g2 cells |
| Macro | spice/nelba_top.spice | core, bias, power switch and logic |

## 2. Results

The table gives the figures of one `signoff run signoff/nelba.toml`, made by `.ci/run` in a clean clone on the commit that gave the model its common-mode and input-conductance terms (22 minutes on eight cores for the whole of CI). The transconductor is simulated from its extracted layout (Magic, capacitance only) in every bench. The bias block, power switch, logic and capacitors are the schematic, with kit models, junction areas and estimated wire loads. The model row compares the real-number model, fitted at each corner, with those transistors. Corners are typical (tt, 1.0 V, 27 C), slow (ss, 0.9 V, 0 C, wcs passives) and fast (ff, 1.1 V, 70 C, bcs passives). The run ends SIGNOFF PASS. The datasheet is doc/datasheet.md.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| f0 at one unit (Hz) | 750 to 1250 | 931.2 | 776.2 | 1191.3 | met, extracted transconductor |
| f0 ratio, four to one unit | 3.4 to 4.6 | 3.974 | 3.979 | 3.961 | met |
| f0 at one unit, 20 mismatch samples (Hz) | 750 to 1250 | 895.7 to 966.0 | | | met |
| f0 ratio, 20 mismatch samples | 3.4 to 4.6 | 3.927 to 4.040 | | | met |
| gain at 1 kHz, one unit (dB) | -1 to 1 (tt), -2 to 1 | -0.26 | -1.22 | -1.16 | met |
| THD, 1 kHz, 200 mVpp (dB) | at most -40 | -67.5 | -61.1 | -53.9 | met |
| THD, six mismatch samples (dB) | at most -40 | -70.5 to -56.5 | | | met |
| dynamic range (dB) | at least 55 (62 stretch) | 57.7 | 57.7 | 58.1 | met, stretch missed |
| CMFB phase margin, worst of 1, 2, 4 units (deg) | at least 55 | 61.1 | 60.8 | 62.6 | met |
| replica loop phase margin (deg) | at least 55 | 89.2 | 88.6 | 91.0 | met |
| wake-up, worst of 1 and 4 units (us) | at most 200 | 21.5 | 31.4 | 13.5 | met |
| active power, four units (uW) | at most 6 | 4.57 | | | met |
| power-down current (nA) | at most 20, fast | | | 8.11 | met |
| logic reset test, unknown outputs | 0 | 0 | | | met |
| model against transistor f0 (%) | at most 5 | 0.236 | 0.047 | 0.428 | met, model |
| logic bench around the model, failures | 0 | 0 | | | met, model and RTL |
| logic flow, route violations | 0 | 0 | | | met, routed layout |
| logic flow, worst setup slack (ns) | at least 0 | 18309.5 | | | met, slow and fast Liberty, 5 % derate |
| logic flow, worst hold slack (ns) | at least 0 | 0.116 | | | met, slow and fast Liberty, 5 % derate |

The project adds rows from the design review, all met in the same run and listed below.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Q at one unit | 0.9 to 1.1 | 1.005 | 1.001 | 0.953 |
| Q at four units | 0.9 to 1.1 | 1.009 | 1.005 | 0.980 |
| peak gain at one unit (dB) | -1 to 1 | -0.14 | -0.15 | -0.61 |
| pair source-drain voltage at peak swing (V) | at least 0.18 | 0.245 | 0.209 | 0.275 |
| third harmonic of one unit (%) | at most 0.6 | 0.286 | 0.306 | 0.293 |
| unit steps 1 to 4, 4 to 1, 2 to 4, worst settling (us) | at most 200 | 12.0 | 12.7 | 7.1 |
| vgb within 1 % after power-down (us) | at most 40 | 17.3 | 18.9 | 20.7 |
| logic share of the power-down current (nA) | at most 6, fast | | | 0.12 |
| wake-up, six mismatch samples at four units (us) | at most 200 | 20.7 to 21.6 | | |
| fitted Gm of one unit in the model (nS) | 168 to 280 | 217.85 | 199.11 | 252.31 |

signoff prints each row as met "on the schematic", its term for a run of kind models in which some cells stay schematic. Its notes for the run name the bias block, power switch and logic as simulated from SPICE, and the decks carry the extracted transconductor.

The drawn transconductor has its own configuration, signoff/nelba_gm.toml, which ends SIGNOFF PASS: the kit's DRC deck finds no violation, netgen matches 162 devices and 15 ports, and the transconductance of one unit from the extracted netlist is 217.8, 199.1 and 252.3 nS at tt, slow and fast (168 to 280 nS). Every rule that the specification names for a project check (LU.b, M1.e to M5.e and the TopMetal2 wide-line rule TM2.bR) runs in that DRC, as doc/layout.md shows from its logs.

## 3. Use

Two commands serve the project. The first runs the main job, the whole-circuit benches at the typical corner, and prints each bench's figures as it finishes and then its rows. The second builds everything and passes the tests.

```
make main
make test
```

`make test` runs the known-answer tests of the project's own measurements (tests/measure), then `signoff run` on each configuration in signoff/, and prints signoff/pending. signoff is a tool that the project needs. It is installed on the machine and is the project's sign-off: its last line is SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL or SIGNOFF ERROR, and only SIGNOFF PASS is signed off. A row that is not met yet, and every part of the specification not built yet, stands in signoff/pending with its reason.

Runs outside the sign-off are make targets: `make crossings` runs the shortest bench of each block at the crossings of supply, temperature and passives (doc/crossings.md), `make wake-cases` the wake-up cases of the power switch and logic (doc/logic.md), `make ctrl-flow` the logic's OpenROAD flow (doc/flow.md), `make records` the model's long records and their comparison with transistor runs, `make records-corners` the model's distortion against the thd bench at every corner (doc/records.md), `make plots` the datasheet's curves (doc/plots) and `make layout-plot` doc/layout.png.

The machine must provide ngspice 45, Yosys with read_slang, Icarus Verilog, Verilator 5, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, KLayout with its Python module, Magic, netgen, tclsh with tcllib and the IHP SG13G2 kit under PDK_ROOT. `make plots` also needs gnuplot, which CI does not run. `.ci/run` installs the Debian packages that the project uses, installs the klayout module from PyPI when PYTHON_EXE lacks it, and then calls `make test`.

## 4. Documents

The design is described in doc/. The budgets and device figures are in doc/budgets.md, the bias block in doc/bias.md, the power switch in doc/power.md, the logic in doc/logic.md, the transconductor's layout in doc/layout.md, the crossings in doc/crossings.md, the real-number model in doc/model.md, its records in doc/records.md, the logic's flow in doc/flow.md, the measurement tests in doc/measurements.md, the design review in doc/design_review.rst and the design failures met so far in doc/failures.md.
