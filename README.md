# Nelba

Nelba is a tunable band-pass channel filter, a hard macro for one channel of a wearable biopotential chip on IHP SG13G2. It is a fully differential gm-C biquad in KHN form with a Q of 1, whose centre frequency steps over 1, 2 and 4 kHz nominal by switching one, two or four parallel units inside every transconductor. Each transconductor is a bulk-driven sg13_lv PMOS pair with a differential-difference common-mode loop. The macro runs from one 0.9 to 1.1 V rail at under 5 uW, with a distortion of -67 dB at 200 mVpp and 1 kHz at the typical corner.

## 1. Block diagram

The input transconductor, the damping and feedback transconductors and the second integrator form the two-integrator loop. bp is the output.

```
                 +-------------------- Gm (feedback) <------------+
                 |                                                |
 inp,inn --> Gm (input) --+--> bp (outp,outn) --> Gm (integrator) --> lp
                          |   CF 36.4 pF            CF 36.4 pF
                          +--< Gm (damping) <--+
                          |                    |
                          +--------------------+

 ibias --> bias: vbn, vbp, vgb (replica), vcm        en, clk, units --> logic: pd, hold, u2, u34, rdy
```

The blocks are one file each.

| Block | File | Contents |
|---|---|---|
| Transconductor | spice/nelba_gm.spice | four units of a bulk-driven self-cascode PMOS pair, self-cascode NMOS loads and a DDA slice, with series switches on units 2 to 4 |
| Bias | spice/nelba_bias.spice | ibias diode, mirror lines, replica gate bias, vcm divider, power-down |
| Filter core | spice/nelba_bpf.spice | four transconductors, two floating cap_cmim capacitors, hold switches, power-down clamps, wire-load estimates |
| Logic | logic/nelba_ctrl.sv | enable synchroniser, clock gate, unit decode, synthesised to sg13g2 cells |
| Macro | spice/nelba_top.spice | core, bias and logic |

## 2. Results

The table gives the figures of one `signoff run signoff/nelba.toml`, made by `.ci/run` in a clean clone (16 minutes on eight cores), all from the schematic with kit models, junction areas and estimated wire loads. Corners are typical (tt, 1.0 V, 27 C), slow (ss, 0.9 V, 0 C, wcs passives) and fast (ff, 1.1 V, 70 C, bcs passives). The run ends SIGNOFF OPEN.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| f0 at one unit (Hz) | 750 to 1250 | 942.5 | 785.4 | 1193.6 | met, schematic (the row asks for the extracted cell) |
| f0 ratio, four to one unit | 3.4 to 4.6 | 3.982 | 3.987 | 3.965 | met |
| f0 at one unit, 20 mismatch samples (Hz) | 750 to 1250 | 904 to 961 | | | met |
| f0 ratio, 20 mismatch samples | 3.4 to 4.6 | 3.953 to 4.029 | | | met |
| gain at 1 kHz, one unit (dB) | -1 to 1 (tt), -2 to 1 | -0.24 | -1.13 | -1.22 | met |
| THD, 1 kHz, 200 mVpp (dB) | at most -40 | -67.4 | -61.1 | -54.1 | met |
| THD, six mismatch samples (dB) | at most -40 | -64.0 to -50.7 | | | met |
| dynamic range (dB) | at least 55 (62 stretch) | 57.7 | 57.7 | 58.1 | met, stretch missed |
| CMFB phase margin, worst of 1, 2, 4 units (deg) | at least 55 | 64.5 | 62.6 | 66.5 | met |
| wake-up, worst of 1 and 4 units (us) | at most 200 | 22.9 | 35.5 | 16.3 | met |
| active power, four units (uW) | at most 6 | 4.58 | | | met |
| power-down current (nA) | at most 20 | 6.1 (separate tt run) | | 90.0 | missed, pending |
| Q at one unit | 0.9 to 1.1 (review) | 1.000 | 0.996 | 0.945 | met |
| pair source-drain voltage at peak swing (V) | at least 0.18 (review) | 0.245 | 0.209 | 0.275 | met |

The model, logic bench, flow and layout rows are not built yet, and the unit-step rows and one wake mismatch sample stopped before a value; signoff/pending lists each with its reason.

## 3. Use

Two commands serve the project. The first runs the main job, the whole-circuit benches at the typical corner, and prints their results table. The second builds everything and passes the tests.

```
make main
make test
```

`make test` runs `signoff run` on each configuration in signoff/ and prints signoff/pending. signoff is a tool that the project needs. It is installed on the machine and is the project's sign-off: its last line is SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL or SIGNOFF ERROR, and only SIGNOFF PASS is signed off. A row that is not met yet, and every part of the specification not built yet, stands in signoff/pending with its reason.

The machine must provide ngspice 45, Yosys with read_slang, Icarus Verilog, tclsh with tcllib and the IHP SG13G2 kit under PDK_ROOT. `.ci/run` installs the Debian packages that the project uses and then calls `make test`.

## 4. Documents

The design is described in doc/. The budgets and device figures are in doc/budgets.md, the bias block in doc/bias.md, the logic in doc/logic.md, the design review in doc/design_review.rst and the design failures met so far in doc/failures.md.
