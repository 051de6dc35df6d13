# Nelba

Nelba is a tunable band-pass channel filter, a hard macro for one channel of a wearable biopotential chip on IHP SG13G2. It is a fully differential gm-C biquad in KHN form with a Q of 1, whose centre frequency steps over 1, 2 and 4 kHz nominal by switching one, two or four parallel units inside every transconductor. Each transconductor is a bulk-driven sg13_lv PMOS pair with a differential-difference common-mode loop. The transconductor, bias block, power switch and integrating capacitor are drawn by script and simulated from their extracted netlists. The macro runs from one 0.9 to 1.1 V rail at 4.6 uW with four units, draws 8 nA in power-down at the fast corner, reaches -68.3 dB of distortion at 200 mVpp and 1 kHz at the typical corner, and holds f0 within its window over 20 mismatch samples at every corner with no trim.

## 1. Block diagram

The input transconductor, the damping and feedback transconductors and the second integrator form the two-integrator loop. bp is the output.

```
                 +-------------------- Gm (feedback) <------------+
                 |                                                |
 inp,inn --> Gm (input) --+--> bp (outp,outn) --> Gm (integrator) --> lp
                          |   CF 35.4 pF            CF 35.4 pF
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
| Bias | spice/nelba_bias.spice | ibias diode, mirror lines, replica loop for vgb, vcm divider, power-down, wake-up helpers; the diodes' fingers as arrays of the core's units |
| Integrating capacitor | spice/nelba_cint.spice | eight cap_cmim units in two anti-parallel halves |
| Filter core | spice/nelba_bpf.spice | four transconductors, two integrating capacitors, hold switches, power-down clamps, estimated wiring between the leaves |
| Power switch | spice/nelba_pwr.spice | thick-oxide en inverter, logic supply header, reset delay, output isolation |
| Logic | logic/nelba_ctrl.sv | enable synchroniser and unit decode, synthesised to sg13g2 cells |
| Macro | spice/nelba_top.spice | core, bias, power switch and logic |

The transconductor, bias block, power switch and integrating capacitor are drawn by KLayout scripts from the kit's PCells (layout/nelba_gm.py, nelba_bias.py, nelba_pwr.py and nelba_cint.py, sharing the row and channel code of layout/rows.py), and every bench simulates them from their extracted layouts. The logic is simulated from its synthesised netlist. The whole macro is not drawn yet (doc/layout.md).

## 2. Results

The table gives the figures of one `signoff run signoff/nelba.toml`, made by `.ci/run` in a clean clone of this release (29 minutes for the whole of CI on eight cores). Every bench simulates the transconductor, bias block, power switch and integrating capacitors from their extracted layouts (Magic, capacitance only), and the logic from its synthesised netlist, with kit models and junction areas; the wiring between the leaves is an estimate of 50 fF a core node. The model row compares the real-number model, fitted at each corner, with those transistors. Corners are typical (tt, 1.0 V, 27 C), slow (ss, 0.9 V, 0 C, wcs passives) and fast (ff, 1.1 V, 70 C, bcs passives). The run ends SIGNOFF PASS. The datasheet is doc/datasheet.md.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| f0 at one unit (Hz) | 750 to 1250 | 937.6 | 784.8 | 1193.6 | met, extracted |
| f0 ratio, four to one unit | 3.4 to 4.6 | 3.974 | 3.979 | 3.960 | met, extracted |
| f0 at one unit, 20 mismatch samples (Hz) | 750 to 1250 | 924.9 to 951.1 | | | met, extracted |
| f0 at one unit, 20 mismatch samples at slow and at fast (Hz) | 750 to 1250 | | 773.9 to 795.9 | 1175.7 to 1211.7 | met, extracted |
| f0 ratio, 20 mismatch samples | 3.4 to 4.6 | 3.949 to 4.031 | | | met, extracted |
| gain at 1 kHz, one unit (dB) | -1 to 1 (tt), -2 to 1 | -0.24 | -1.13 | -1.20 | met, extracted |
| THD, 1 kHz, 200 mVpp (dB) | at most -40 | -68.3 | -61.2 | -54.0 | met, extracted |
| THD, six mismatch samples (dB) | at most -40 | -69.2 to -61.8 | | | met, extracted |
| dynamic range (dB) | at least 55 (62 stretch) | 57.7 | 57.7 | 58.1 | met, extracted; stretch missed (signoff/pending) |
| CMFB phase margin, worst of 1, 2, 4 units (deg) | at least 55 | 62.5 | 62.8 | 63.4 | met, extracted |
| replica loop phase margin (deg) | at least 55 | 83.4 | 81.8 | 86.5 | met, extracted |
| wake-up, worst of 1 and 4 units (us) | at most 200 | 13.8 | 37.9 | 17.5 | met, extracted |
| active power, four units (uW) | at most 6 | 4.57 | | | met, extracted |
| power-down current (nA) | at most 20, fast | | | 8.16 | met, extracted |
| logic reset test, unknown outputs | 0 | 0 | | | met, RTL and synthesised gates in Icarus |
| model against transistor f0 (%) | at most 5 | 0.295 | 0.530 | 0.129 | met, model |
| logic bench around the model, failures | 0 | 0 | | | met, model and RTL |
| logic flow, route violations | 0 | 0 | | | met, routed layout |
| logic flow, worst setup slack (ns) | at least 0 | 18309.5 | | | met, slow and fast Liberty, 5 % derate |
| logic flow, worst hold slack (ns) | at least 0 | 0.116 | | | met, slow and fast Liberty, 5 % derate |

The sigma of f0 over the 20 mismatch samples is 0.82, 0.87 and 0.82 % at tt, slow and fast (doc/mismatch.md). The project adds rows from the design review, all met in the same run on the extracted leaves (the fitted Gm comes from the model bench's block runs on them) and listed below.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Q at one unit | 0.9 to 1.1 | 1.005 | 1.001 | 0.952 |
| Q at four units | 0.9 to 1.1 | 1.009 | 1.005 | 0.979 |
| peak gain at one unit (dB) | -1 to 1 | -0.13 | -0.14 | -0.63 |
| peak gain at four units (dB) | -1 to 1 | -0.10 | -0.11 | -0.39 |
| pair source-drain voltage at peak swing (V) | at least 0.18 | 0.245 | 0.209 | 0.275 |
| third harmonic of one unit (%) | at most 0.6 | 0.286 | 0.305 | 0.296 |
| unit steps 1 to 4, 4 to 1, 2 to 4, worst settling (us) | at most 200 | 14.5 | 14.4 | 6.3 |
| vgb within 1 % after power-down (us) | at most 40 | 19.8 | 28.2 | 27.1 |
| logic share of the power-down current (nA) | at most 6, fast | | | 0.12 |
| wake-up, six mismatch samples at four units (us) | at most 200 | 13.7 to 14.2 | | |
| fitted Gm of one unit in the model (nS) | 168 to 280 | 217.71 | 199.88 | 250.60 |

signoff prints some rows as met "on the schematic", its term for a run of kind models in which some cells stay netlists: here the logic, which is simulated from its synthesised netlist and not from its routed layout.

Each drawn leaf has its own configuration, which ends SIGNOFF PASS in the same CI run: the kit's DRC deck finds no violation, netgen matches the layout to the schematic, Magic extracts it, and one row judges the extracted block alone (doc/layout.md).

| Configuration | Block | LVS match | Row on the extracted block | tt | slow | fast |
|---|---|---|---|---|---|---|
| signoff/nelba_gm.toml | transconductor, 221.3 by 130.9 um | 162 devices, 15 ports | Gm of one unit, 168 to 280 nS | 217.71 | 199.88 | 250.62 |
| signoff/nelba_bias.toml | bias block, 207.6 by 159.8 um | 216 devices, 10 ports | vcm error, -5 to 5 mV | -0.461 | -0.400 | -0.143 |
| signoff/nelba_pwr.toml | power switch, 41.9 by 68.8 um | 48 devices, 16 ports | reset delay, at most 20 us | 9.58 | 16.48 | 7.68 |
| signoff/nelba_cint.toml | integrating capacitor, 238.1 by 146.5 um | 8 devices, 3 ports | plate mismatch to vss, at most 2 % | 0 | 0 | 0 |

Every rule that the specification names for a project check (LU.b, M1.e to M5.e and the TopMetal2 wide-line rule TM2.bR) runs in the kit's DRC deck, as doc/layout.md shows from the transconductor's logs.

The times of that CI run on eight cores were as follows. `make check` runs the whole-circuit configuration on all eight cores and the four leaves one after another beside it on two more, so the leaves add nothing to the wall time.

| Step | Wall time |
|---|---|
| packages, build and `make measure` (19 known-answer tests) | 72 s |
| signoff/nelba.toml, whole circuit | 1670 s (spec 1298 s, faults 371 s) |
| signoff/nelba_bias.toml | 40 s |
| signoff/nelba_cint.toml | 18 s |
| signoff/nelba_gm.toml | 31 s |
| signoff/nelba_pwr.toml | 24 s |
| the whole of `.ci/run` | 1742 s |

Against the first release's 22 minutes, the whole circuit grew by the forty ac runs of the mismatch rows at slow and fast (about 21 s each), by the extracted bias block, power switch and capacitors in every bench, and by the three faults, whose runs now use the drawn leaves. CI stays under its 30 minutes with about one minute to spare (an earlier clean-clone run of the same design took 1689 s, its faults 312 s, so the time varies by a few percent from run to run); the three-unit mode and the fourth-order channel will need their runs budgeted against it.


## 3. Use

Two commands serve the project. The first runs the main job, the whole-circuit benches at the typical corner, and prints each bench's figures as it finishes and then its rows. The second builds everything and passes the tests.

```
make main
make test
```

`make test` runs the known-answer tests of the project's own measurements (tests/measure), then `signoff run` on each configuration in signoff/, and prints signoff/pending. signoff is a tool that the project needs. It is installed on the machine and is the project's sign-off: its last line is SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL or SIGNOFF ERROR, and only SIGNOFF PASS is signed off. A row that is not met yet, and every part of the specification not built yet, stands in signoff/pending with its reason.

Runs outside the sign-off are make targets: `make crossings` runs the shortest bench of each block at the crossings of supply, temperature and passives (doc/crossings.md), `make wake-cases` the wake-up cases of the power switch and logic (doc/logic.md), `make ctrl-flow` the logic's OpenROAD flow (doc/flow.md), `make records` the model's long records and their comparison with transistor runs, `make records-corners` the model's distortion against the thd bench at every corner (doc/records.md), `make plots` the datasheet's curves (doc/plots), `make layout-plot` the layout pictures doc/layout.png, layout_bias.png, layout_pwr.png and layout_cint.png, and `make f0-variance` the share of each device group in f0's mismatch at tt, slow and fast (doc/mismatch.md).

The machine must provide ngspice 45, Yosys with read_slang, Icarus Verilog, Verilator 5, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, KLayout with its Python module, Magic, netgen, tclsh with tcllib and the IHP SG13G2 kit under PDK_ROOT. `make plots` also needs gnuplot, which CI does not run. `.ci/run` installs the Debian packages that the project uses, installs the klayout module from PyPI when PYTHON_EXE lacks it, and then calls `make test`.

## 4. Documents

The design is described in doc/. The budgets and device figures are in doc/budgets.md, the bias block in doc/bias.md, the power switch in doc/power.md, the logic in doc/logic.md, the drawn leaves in doc/layout.md, f0 over mismatch in doc/mismatch.md, the crossings in doc/crossings.md, the real-number model in doc/model.md, its records in doc/records.md, the logic's flow in doc/flow.md, the measurement tests in doc/measurements.md, the design review in doc/design_review.rst and the design failures met so far in doc/failures.md.
