# Nelba

Nelba is a tunable band-pass channel filter, a hard macro for one channel of a wearable biopotential chip on IHP SG13G2. It is a fully differential gm-C biquad in KHN form with a Q of 1, whose centre frequency steps over 1, 2, 3 and 4 kHz nominal by switching one, two, three or four parallel units inside every transconductor. Each transconductor is a bulk-driven sg13_lv PMOS pair with a differential-difference common-mode loop. Every block is drawn, the transconductor, bias block, power switch and integrating capacitor by script and the logic by its OpenROAD flow, and the whole macro is placed from them with its abstract, 551.0 by 775.0 um, and signed off on its extraction. The macro runs from one 0.9 to 1.1 V rail at 4.6 uW with four units, draws 8 nA in power-down at the fast corner, reaches -68.3 dB of distortion at 200 mVpp and 1 kHz at the typical corner, and holds f0 within its window over 20 mismatch samples at every corner with no trim.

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
| Filter core | spice/nelba_bpf.spice | four transconductors, two integrating capacitors, hold switches, power-down clamps |
| Power switch | spice/nelba_pwr.spice | thick-oxide en inverter, logic supply header, reset delay, output isolation |
| Logic | logic/nelba_ctrl.sv | enable synchroniser and unit decode, placed and routed on sg13g2 cells by the OpenROAD flow scripts |
| Macro | spice/nelba_top.spice | core, bias, power switch and logic |

The transconductor, bias block, power switch and integrating capacitor are drawn by KLayout scripts from the kit's PCells (layout/nelba_gm.py, nelba_bias.py, nelba_pwr.py and nelba_cint.py, sharing the row and channel code of layout/rows.py). The logic is the routed block of its flow, whose final netlist and GDS `make build` takes (doc/flow.md). layout/nelba_top.py places them, with the core's hold switches and clamps, into the whole macro, and layout/abstract.py writes its abstract LEF (doc/layout.md, section 8). Every bench simulates the drawn blocks from their extracted layouts.

## 2. Results

The tables give the figures of one `.ci/run` in a clean clone of this release (37.4 minutes on eight cores), which runs `signoff run` on every configuration in signoff/; each row names the configuration that made it. signoff/nelba.toml simulates the transconductor, bias block, power switch, integrating capacitors and the logic's routed block from their extracted layouts (Magic, capacitance only), with kit models and junction areas, and estimates the wiring between the core's leaves at 50 fF a node. signoff/nelba_top.toml simulates the whole drawn macro from its own extraction, with its real wiring. The model row compares the real-number model, fitted at each corner, with those transistors. Corners are typical (tt, 1.0 V, 27 C), slow (ss, 0.9 V, 0 C, wcs passives) and fast (ff, 1.1 V, 70 C, bcs passives). Every configuration but the fourth-order channel's ends SIGNOFF PASS. The datasheet is doc/datasheet.md.

| Row | Limit | tt | slow | fast | Configuration | Status |
|---|---|---|---|---|---|---|
| f0 at one unit (Hz) | 750 to 1250 | 937.6 | 784.8 | 1193.6 | nelba | met, extracted leaves |
| f0 at one unit, whole macro (Hz) | 750 to 1250 | 936.4 | 783.9 | 1191.9 | nelba_top | met, extracted macro |
| f0 ratio, four to one unit | 3.4 to 4.6 | 3.974 | 3.979 | 3.960 | nelba | met, extracted leaves |
| f0 at one unit, 20 mismatch samples (Hz) | 750 to 1250 | 924.9 to 951.1 | | | nelba | met, extracted leaves |
| f0 at one unit, 20 mismatch samples at slow and at fast (Hz) | 750 to 1250 | | 773.9 to 795.9 | 1175.7 to 1211.7 | nelba | met, extracted leaves |
| f0 ratio, 20 mismatch samples | 3.4 to 4.6 | 3.949 to 4.031 | | | nelba | met, extracted leaves |
| gain at 1 kHz, one unit (dB) | -1 to 1 (tt), -2 to 1 | -0.24 | -1.13 | -1.20 | nelba | met, extracted leaves |
| gain at 1 kHz, one unit, whole macro, transient (dB) | -1 to 1, tt | -0.25 | | | nelba_top | met, extracted macro |
| THD, 1 kHz, 200 mVpp (dB) | at most -40 | -68.3 | -61.2 | -54.0 | nelba | met, extracted leaves |
| THD, six mismatch samples (dB) | at most -40 | -65.0 to -53.8 | | | nelba | met, extracted leaves |
| dynamic range (dB) | at least 55 (62 stretch) | 57.7 | 57.7 | 58.1 | nelba | met, extracted leaves; stretch missed (signoff/pending) |
| CMFB phase margin, worst of 1, 2, 4 units (deg) | at least 55 | 62.5 | 62.8 | 63.4 | nelba | met, extracted leaves |
| replica loop phase margin (deg) | at least 55 | 83.4 | 81.8 | 86.5 | nelba | met, extracted leaves |
| wake-up, worst of 1 and 4 units, reference of the datasheet's section 6 (us) | at most 200 | 13.8 | 37.6 | 17.4 | nelba | met, extracted leaves |
| active power, four units (uW) | at most 6 | 4.57 | | | nelba | met, extracted leaves |
| power-down current (nA) | at most 20, fast | | | 8.16 | nelba | met, extracted leaves |
| logic reset test, unknown outputs | 0 | 0 | | | nelba | met, RTL and routed gates in Icarus |
| model against transistor f0 (%) | at most 5 | 0.295 | 0.530 | 0.129 | nelba | met, model |
| logic bench around the model, failures | 0 | 0 | | | nelba | met, model and RTL |
| logic flow, route violations | 0 | 0 | | | nelba | met, routed layout |
| logic flow, worst setup slack (ns) | at least 0 | 18310.1 | | | nelba | met, slow and fast Liberty, 5 % derate |
| logic flow, worst hold slack (ns) | at least 0 | 0.100 | | | nelba | met, slow and fast Liberty, 5 % derate |

"Extracted leaves" means every drawn block from its own extraction with the core's wiring estimated; "extracted macro" means the whole macro from one extraction. The macro's f0 is 0.1 % under the leaves' at every corner, its drawn wiring and hold switches loading bp and lp a little more than the estimate. Its ac run starts from the macro's own wake-up: a transient wakes the extracted macro through its power switch and logic, and the logic's nodes are then held at their voltages by sources that carry at most 13.3 pA, which only choose the synchroniser's state (doc/layout.md, section 8.5). The sigma of f0 over the 20 mismatch samples is 0.82, 0.87 and 0.82 % at tt, slow and fast (doc/mismatch.md). The routed logic's transistors take part in the mismatch draw, and its cells changed with the three-unit decode, so the THD and wake-up samples are not the previous release's samples one by one.

The project adds rows from the design review, all met in signoff/nelba.toml in the same run on the extracted blocks (the fitted Gm comes from the model bench's block runs on them) and listed below.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Q at one unit | 0.9 to 1.1 | 1.005 | 1.001 | 0.952 |
| Q at four units | 0.9 to 1.1 | 1.009 | 1.005 | 0.979 |
| peak gain at one unit (dB) | -1 to 1 | -0.13 | -0.14 | -0.63 |
| peak gain at four units (dB) | -1 to 1 | -0.10 | -0.11 | -0.39 |
| pair source-drain voltage at peak swing (V) | at least 0.18 | 0.245 | 0.209 | 0.275 |
| third harmonic of one unit (%) | at most 0.6 | 0.286 | 0.305 | 0.296 |
| unit steps 1 to 4, 4 to 1, 2 to 4, worst settling (us) | at most 200 | 14.4 | 14.3 | 6.3 |
| vgb within 1 % after power-down, reference of the datasheet's section 6 (us) | at most 40 | 19.8 | 28.2 | 27.1 |
| logic share of the power-down current (nA) | at most 6, fast | | | 0.12 |
| wake-up, six mismatch samples at four units, reference of the datasheet's section 6 (us) | at most 200 | 13.7 to 14.2 | | |
| fitted Gm of one unit in the model (nS) | 168 to 280 | 217.71 | 199.88 | 250.60 |

Three units (code 3 on units1, units0, units 1, 3 and 4) have their own rows in signoff/nelba.toml, all met in the same run: the ratio of three- to one-unit f0 (2.55 to 3.45), Q, peak gain, the common-mode margin and the whole macro's wake-up through the logic's decode, at every corner (doc/datasheet.md, section 4.1). Every bench that runs a unit count checks the decoded selects against the count before it measures.

The fourth-order channel, two cores in cascade on one bias block, power switch and logic (spice/nelba_ch4.spice), has its own configuration, signoff/nelba_ch4.toml, with the project's rows for f0, peak gain, bandwidth, the second core's input common mode, dynamic range, common-mode margin, the bias lines with eight transconductors and power-down current; its distortion, wake-up and active power are make targets outside CI (doc/channel.md, doc/datasheet.md, section 4.2). That configuration ends SIGNOFF OPEN with two rows in signoff/pending: the peak gain at one unit is -1.40 dB at fast against -1 to 1 dB, because each core alone is 0.63 dB down there, and vgb with eight transconductors settles within 1 % in 46.2 us at slow against 40 us (doc/bias.md, section 5).

Each drawn block and the whole macro have their own configuration, which ends SIGNOFF PASS in the same CI run: the kit's DRC deck finds no violation, netgen matches the layout to the schematic, Magic extracts it, and the rows judge the extracted block alone (doc/layout.md, doc/flow.md).

| Configuration | Block | LVS match | Row on the extracted block | tt | slow | fast |
|---|---|---|---|---|---|---|
| signoff/nelba_gm.toml | transconductor, 221.3 by 130.9 um | 162 devices, 15 ports | Gm of one unit, 168 to 280 nS | 217.71 | 199.88 | 250.62 |
| signoff/nelba_bias.toml | bias block, 207.6 by 159.8 um | 216 devices, 10 ports | vcm error, -5 to 5 mV | -0.461 | -0.400 | -0.143 |
| signoff/nelba_pwr.toml | power switch, 41.9 by 68.8 um | 48 devices, 16 ports | reset delay, at most 20 us | 9.58 | 16.48 | 7.68 |
| signoff/nelba_cint.toml | integrating capacitor, 238.1 by 146.5 um | 8 devices, 3 ports | plate mismatch to vss, at most 2 % | 0 | 0 | 0 |
| signoff/nelba_ch4.toml | fourth-order channel, from the drawn leaves | | rows of doc/datasheet.md, section 4.2 | | | |
| signoff/nelba_ctrl.toml | logic's routed block, 100.0 by 100.0 um | 120 devices, 10 ports | clk rises from reset release to rdy, exactly 2 | 2 | 2 | 2 |
| signoff/nelba_top.toml | whole macro, 551.0 by 775.0 um, with its abstract LEF | 1058 devices, 13 ports | f0 at one unit, 750 to 1250 Hz (locked) | 936.4 | 783.9 | 1191.9 |

Every rule that the specification names for a project check (LU.b, M1.e to M5.e and the TopMetal2 wide-line rule TM2.bR) runs in the kit's DRC deck, as doc/layout.md shows from the transconductor's logs. The kit's LU.b passes a shape of N+ Activ when any part of it is near a tie, so `make latchup` (layout/latchup.py, run by `make test`) measures every point of N+ Activ on every drawn cell and the whole macro, and found none beyond 20 um of a tie in the third clean-clone run below. The wide-line rules have no script of the project's own yet (signoff/pending).

The clean-clone run of this release took 2242 s on eight cores, 442 s over the 30 minute aim, where the previous release's took 2030 s. The following table gives each configuration's time. The whole circuit runs on eight jobs, and the others one after another on two jobs beside it.

| Step | Wall time |
|---|---|
| signoff/nelba.toml, whole circuit | 2088 s |
| signoff/nelba_bias.toml | 34 s |
| signoff/nelba_ch4.toml, fourth-order channel | 1457 s |
| signoff/nelba_cint.toml | 15 s |
| signoff/nelba_ctrl.toml | 39 s |
| signoff/nelba_gm.toml | 23 s |
| signoff/nelba_pwr.toml | 16 s |
| signoff/nelba_top.toml, whole macro | 534 s |
| `.ci/run`, whole | 2242 s |

A second clean-clone run of the same design, after changes to documents and to one comment of the bench include, gave the same figures and took 2609 s (whole circuit 2454 s, channel 1629 s, whole macro 713 s). A third, after the transconductor's substrate rows 1 to 5 gained a ptap left of the first slice (doc/layout.md, section 2.4), gave the same figures in the tables above and took 2291 s (whole circuit 2160 s, channel 1408 s, whole macro 601 s).

The whole circuit grew from 1924 s with the three-unit block of the ac bench in each of its 63 runs, the three-unit wake-up at three corners and the three-unit common-mode margin. The channel's configuration, which the previous release did not have, holds its two jobs for 24 minutes, its longest run being the power-down transient of the whole channel at fast (8 minutes alone), so the whole macro's configuration now ends after the whole circuit's. Moving the channel's power-down run, or the channel's configuration, into the make targets would bring CI near the previous release's 34 minutes.

## 3. Use

Two commands serve the project. The first runs the main job, the whole-circuit benches at the typical corner, and prints each bench's figures as it finishes and then its rows. The second builds everything and passes the tests.

```
make main
make test
```

`make test` runs the known-answer tests of the project's own measurements (tests/measure), then the project's LU.b script on the drawn cells (`make latchup`), then `signoff run` on each configuration in signoff/, and prints signoff/pending. signoff is a tool that the project needs. It is installed on the machine and is the project's sign-off: its last line is SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL or SIGNOFF ERROR, and only SIGNOFF PASS is signed off. A row that is not met yet, and every part of the specification not built yet, stands in signoff/pending with its reason.

Runs outside the sign-off are make targets: `make crossings` runs the shortest bench of each block at the crossings of supply, temperature and passives (doc/crossings.md), `make wake-cases` the wake-up cases of the power switch and logic (doc/logic.md), `make ctrl-flow` the logic's OpenROAD flow (doc/flow.md), `make records` the model's long records and their comparison with transistor runs, `make records-corners` the model's distortion against the thd bench at every corner (doc/records.md), `make plots` the datasheet's curves (doc/plots), `make layout-plot` the layout pictures doc/layout.png, layout_bias.png, layout_pwr.png, layout_cint.png and layout_top.png, `make f0-variance` the share of each device group in f0's mismatch at tt, slow and fast (doc/mismatch.md), `make curves` the transistor sweeps of THD against amplitude, f0 against the reference current, the input common-mode range and the output offset (doc/curves.md), `make channel-long` the channel's distortion, wake-up, active power and common-mode margin at two and three units (doc/channel.md), and `make records-channel` the channel model against the channel's transistors (doc/records.md, section 6).

The machine must provide ngspice 45, Yosys with read_slang, Icarus Verilog, Verilator 5, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, KLayout with its Python module, Magic, netgen, tclsh with tcllib, GNU patch and the IHP SG13G2 kit under PDK_ROOT. `make plots` also needs gnuplot, which CI does not run, and `make curve-thd` installs matplotlib into PYTHON_EXE from PyPI for its plot when it is missing. `.ci/run` installs the Debian packages that the project uses, installs the klayout module from PyPI when PYTHON_EXE lacks it, and then calls `make test`.

## 4. Documents

The design is described in doc/. The budgets and device figures are in doc/budgets.md, the bias block in doc/bias.md, the power switch in doc/power.md, the logic in doc/logic.md, the drawn leaves and the whole macro in doc/layout.md, f0 over mismatch in doc/mismatch.md, the crossings in doc/crossings.md, the real-number model in doc/model.md, the fourth-order channel in doc/channel.md, the transistor sweeps behind the datasheet's curves in doc/curves.md, its records in doc/records.md, the logic's flow in doc/flow.md, the measurement tests in doc/measurements.md, the design review in doc/design_review.rst and the design failures met so far in doc/failures.md.
