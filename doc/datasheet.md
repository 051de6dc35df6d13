# Nelba band-pass channel filter

## 1. Description

Nelba is a tunable band-pass channel filter, a hard macro for one channel of a wearable biopotential chip on IHP SG13G2. It is a fully differential gm-C biquad in KHN form with a Q of 1. Its centre frequency steps over about 1, 2 and 4 kHz by switching one, two or four parallel units inside each of its four transconductors. Each transconductor is a bulk-driven sg13_lv PMOS pair in its own n-well, with a differential-difference common-mode loop. The macro runs from one 0.9 to 1.1 V rail with a 100 nA PTAT reference current, at 4.6 uW with four units. An enable pin powers it down to a few nA and restarts it to a defined common mode. The drawn macro measures 551.0 um by 775.0 um (0.427 mm2), with every pin on Metal3 at its left edge, and comes with a GDS and an abstract LEF (doc/layout.md, section 8).

Unless stated otherwise, every figure below comes from `.ci/run` in a clean clone, whose `signoff run signoff/nelba.toml` simulates the transconductor, bias block, power switch, integrating capacitors and the logic's routed block from their extracted layouts (Magic, capacitance only), and the wiring between the leaves from estimates of 50 fF a core node. The centre frequency and the gain at 1 kHz are also given on the whole extracted macro, from `signoff run signoff/nelba_top.toml` in the same CI run. Corners are tt (1.0 V, 27 C), slow (ss, 0.9 V, 0 C, wcs passives) and fast (ff, 1.1 V, 70 C, bcs passives).

## 2. Pins

The macro's pins are listed in the following table. Every pin is a Metal3 rectangle 1 um deep on the left edge (x = 0); y is the pin's centre above the lower left corner, as layout/abstract.py prints it from the GDS.

| Pin | Direction | y (um) | Function |
|---|---|---|---|
| inp, inn | in | 190.00, 192.00 | differential input, common mode at vcm, 200 mVpp differential full scale |
| outp, outn | out | 194.00, 196.00 | band-pass output, drives a second section's input (1 pF a side) |
| vcm | out | 188.00 | common-mode reference, high impedance, for the driving stage |
| ibias | in | 181.00 | 100 nA PTAT reference current sunk by the macro |
| en | in | 759.00 | 1 runs the filter, 0 powers it down; must be 0 while vdd ramps |
| clk | in | 691.66 | 32.768 kHz always-on clock, used only for the wake-up |
| units0, units1 | in | 689.98, 761.00 | unit count code: 0 one unit, 1 two, 2 four, 3 three (units 1, 3 and 4) |
| rdy | out | 760.00 | 1 once the integrators are released after a wake-up |
| vdd, vss | supply | 70.00, 60.00 | 0.9 to 1.1 V |

## 3. Block diagram

The input transconductor, the damping and feedback transconductors and the second integrator form the two-integrator loop, and bp is the output.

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

## 4. Electrical characteristics

The following table gives the specification's rows, with their limits and the figures of the clean-clone run. Every drawn block is extracted in every row, two rows are on the whole extracted macro, and the model row compares the real-number model with the transistors.

| Characteristic | Conditions | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| Centre frequency (Hz) | one unit | 750 to 1250 | 937.6 | 784.8 | 1193.6 |
| Centre frequency, whole macro (Hz) | one unit, the whole macro extracted (signoff/nelba_top.toml) | 750 to 1250 | 936.4 | 783.9 | 1191.9 |
| Centre frequency ratio | four to one unit | 3.4 to 4.6 | 3.974 | 3.979 | 3.960 |
| Centre frequency, mismatch (Hz) | one unit, 20 samples a corner | 750 to 1250 | 924.9 to 951.1 | 773.9 to 795.9 | 1175.7 to 1211.7 |
| Centre frequency, mismatch sigma (%) | one unit, 20 samples a corner | | 0.82 | 0.87 | 0.82 |
| Centre frequency ratio, mismatch | 20 samples | 3.4 to 4.6 | 3.949 to 4.031 | | |
| Gain (dB) | 1 kHz, one unit, whole macro | -1 to 1 (tt), -2 to 1 | -0.24 | -1.13 | -1.20 |
| Gain, whole macro extracted (dB) | 1 kHz, 200 mVpp, one unit, transient (signoff/nelba_top.toml) | -1 to 1 | -0.25 | | |
| THD (dB) | 1 kHz, 200 mVpp differential, one unit | at most -40 | -68.3 | -61.2 | -54.0 |
| THD, mismatch (dB) | as above, 6 samples | at most -40 | -65.0 to -53.8 | | |
| Dynamic range (dB) | one unit, 70.7 mVrms over noise 10 Hz to 20 kHz from .noise | at least 55 (stretch 62) | 57.7 | 57.7 | 58.1 |
| CMFB phase margin (deg) | worst of 1, 2, 4 units and of bp, lp | at least 55 | 62.5 | 62.8 | 63.4 |
| Replica loop phase margin (deg) | | at least 55 | 83.4 | 81.8 | 86.5 |
| Wake-up (us) | en to output common mode within 10 mV, worst of 1 and 4 units, reference of section 6 | at most 200 | 13.8 | 37.6 | 17.4 |
| Active power (uW) | four units, 1.0 V, 27 C, reference counted | at most 6 | 4.57 | | |
| Power-down current (nA) | fast, 70 C, inputs at 0.45 V | at most 20 | | | 8.16 |
| Model against transistor f0 (%) | one unit, model fitted at the same corner | at most 5 | 0.30 | 0.53 | 0.13 |

The centre frequency is read where the phase of the response crosses zero. At fast the gain peaks above that frequency, nearer to 1250 Hz. The mismatch samples hold f0 at least 3.1 % inside the window at slow and at fast, read at the phase zero crossing. f0 follows the reference current with a power of about 0.7 (0.68 to 0.71 over the corners from 80 to 120 nA, section 5.1): the benches supply ibias from an exact PTAT source through the mirror of section 6, so a chip whose reference is 1 % off moves f0 by a further 0.7 %.

The stretch dynamic range of 62 dB is not met. Four recorded attempts and the analysis behind them are in the design failures note, entry 11.

### 4.1 Three units

Code 3 on units1, units0 selects units 1, 3 and 4, so the centre frequency steps over 1, 2, 3 and 4 kHz nominal. The project's rows at three units are given below, from the same run.

| Characteristic | Conditions | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| Centre frequency (Hz) | three units | | 2800.4 | 2346.0 | 3557.2 |
| Centre frequency ratio | three to one unit | 2.55 to 3.45 | 2.987 | 2.989 | 2.980 |
| Q | three units | 0.9 to 1.1 | 1.008 | 1.004 | 0.976 |
| Peak gain (dB) | three units | -1 to 1 | -0.11 | -0.12 | -0.42 |
| CMFB phase margin (deg) | three units, worse of bp and lp | at least 55 | 66.2 | 66.1 | 67.2 |
| Wake-up (us) | three units, through the logic's decode, reference of section 6 | at most 200 | 13.7 | 28.6 | 13.3 |

### 4.2 Fourth-order channel

Two filter cores in cascade on one bias block, power switch and logic form the fourth-order channel (spice/nelba_ch4.spice, doc/channel.md), with the macro's pins. Its figures come from signoff/nelba_ch4.toml in the same run on the same extracted leaves, and the transient rows from the long runs of doc/channel.md (marked b), made on an intermediate state of the bias block that was not kept. The rows are the project's own.

| Characteristic | Conditions | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| Centre frequency (Hz) | one unit | 750 to 1250 | 937.0 | 784.6 | 1192.8 |
| Centre frequency ratio | four to one unit | 3.4 to 4.6 | 3.967 | 3.975 | 3.943 |
| Peak gain (dB) | one and four units | -1 to 1 | -0.26, -0.20 | -0.28, -0.24 | -1.40 (missed), -0.86 |
| -3 dB bandwidth over f0 | one and four units | 0.58 to 0.71 | 0.640, 0.638 | 0.643, 0.641 | 0.682, 0.660 |
| Dynamic range (dB) | one unit, .noise, 10 Hz to 20 kHz | at least 55 | 56.19 | 56.19 | 56.72 |
| CMFB phase margin (deg) | both cores, one and four units | at least 55 | 70.9, 61.0 | 71.4, 61.6 | 71.6, 61.5 |
| vgb within 1 % (us) | eight transconductors on the lines, reference of section 6 | at most 40 | 15.9 | 46.2 (missed) | 35.7 |
| Power-down current (nA) | fast, inputs at 0.45 V | at most 40 | | | 15.5 |
| THD (dB), b | 1 kHz, 200 mVpp, one unit | at most -40 | -73.9 | -63.1 | -58.1 |
| Wake-up (us), b | one and four units, reference of section 6 | at most 200 | 16.4, 14.5 | 22.9, 39.2 | 18.9, 14.1 |
| Active power (uW), b | four units, 1.0 V, 27 C | at most 12 | 8.71 | | |

The peak gain at one unit misses at fast, because each core alone is 0.63 dB down there, and vgb with eight transconductors settles too late at slow (doc/bias.md, section 5). Both stand in signoff/pending.

## 5. Typical curves

### 5.1 From the drawn leaves

The figures and the plot below come from the transistor sweeps of the typical curves' record (doc/curves.md), made by `make curves` (records/curves.mk) with `signoff sim` on the extracted leaves, as in section 4, outside the sign-off. The table gives the rows that they add.

| Characteristic | Conditions | tt | slow | fast |
|---|---|---|---|---|
| Input at which THD reaches -40 dB (mVpp) | 1 kHz, one unit, interpolated between sweep points | 854 | not run | 428 |
| f0 at 80 and 120 nA of reference (Hz) | one unit, reference at 27 C | 799.7, 1064.3 | 670.3, 889.7 | 1024.3, 1349.9 |
| f0 sensitivity to the reference (% per %) | 80 to 120 nA | 0.705 | 0.699 | 0.682 |
| Input common-mode range (V) | gain and THD rows held at 200 mVpp, edges interpolated | 0.317 to 0.639 | below 0.150 to 0.638 | 0.320 to 0.669 |
| Output offset, 20 mismatch samples (mV) | one unit, inputs at vcm, mean, sigma, worst | -0.85, 4.68, -10.93 | -1.22, 5.01, -11.15 | -0.55, 4.08, -9.88 |
| Output common mode less vcm, 20 samples (mV) | mean, sigma, worst | -2.82, 3.52, -8.35 | 0.02, 3.61, 6.68 | -4.46, 3.50, -10.11 |

Every corner holds the gain and THD rows for input common modes from 0.320 to 0.638 V, or shifts of -183 to +119 mV from vcm. The lower edge is set by the gain row at tt and by THD at fast, and the upper edge by the gain rows. At 80 nA the slow corner and at 120 nA the fast corner leave the f0 window, so a reference error of about -6 % at slow or +7 % at fast (less for the gain peak) would reach the window's edge. The specification gives no limit for the offset.

![THD against input amplitude at tt and fast, transistors on the extracted leaves and the model's tt fit](plots/thd_amplitude.png)

The model's curve, from its tt fit, is within 1.1 dB of the transistors at tt from 100 to 400 mVpp.

### 5.2 From the first release

The curves below are generated by doc/plots/make_plots.tcl (`make plots`) at tt, in a run of the first release. Each names its source: transistor curves come from the extracted transconductor with the other blocks as schematics, model curves from the real-number model with its tt fit. They were not run again on the drawn leaves, whose f0 at tt is 0.7 % higher; the layout pictures are written from this release's GDS by layout/plot.py (`make layout-plot`).

![Band-pass response at one, two and four units](plots/response.png)

![Output noise spectrum at one unit](plots/noise.png)

![THD against input amplitude](plots/thd.png)

![Wake-up at one and four units](plots/wake.png)

![Drawn transconductor](layout.png)

![Drawn bias block](layout_bias.png)

![Drawn power switch](layout_pwr.png)

![Drawn integrating capacitor](layout_cint.png)

The model's THD in the third plot is within 0.8 dB of the transistors' at 200 mVpp and one unit, and 1.5 and 2.2 dB above them at two and four units. Its distortion comes from the common mode of bp and lp, which falls with the square of the swing and modulates the Gm of the bulk-driven transconductors whose inputs sit on those nodes (doc/model.md, section 1).

## 6. Power-down and wake-up

With en low, pd is high at once, every unit's switches are open, every core node is held at vss, the reference pin is tied to vdd, and the logic's supply is off. When en rises, the bias starts, the logic's supply comes up, and rst_n is released after the reset delay of 7.7 to 16.5 us over the corners (the power switch's own bench on its drawn cell, doc/layout.md, section 4). hold keeps both integrators shorted until the second clk rise after rst_n, when rdy rises. The output common mode is within 10 mV of its final level 7.2 to 37.6 us after en over the corners and one and four units, before rdy, which follows 30.5 to 61 us after rst_n. These times are for a reference from a PMOS mirror of 2 um by 8 um with 1 pF on its gate and 0.5 pF on the ibias line. A reference with less capacitance on its gate and line wakes the macro more slowly. A unit change while running takes effect at once, and the output common mode settles within 14.5 us in the worst step. en must be low while vdd ramps.

## 7. Model for chip simulation

models/nelba_bpf.sv is a real-number SystemVerilog model of the whole macro, with the logic's RTL inside. It reads like the core's node equations, and its parameters are fitted at each corner from block runs by the model bench. Its ports, parameters, fit and limits are in the model datasheet (doc/model.md), and its long records against the transistors in doc/records.md. Its f0 agrees with the transistors within 0.6 % at every corner in this release's model bench; it leaves out the drawn capacitor's plate capacitance to substrate, which sets most of that difference. On the first release, whose records were not run again, its THD at 200 mVpp and one unit agreed within 0.8 dB and its gain at 1 kHz within 0.03 dB at every corner (`make records-corners`), and its Q, peak gain and integrated noise within 1 % at tt, where the records compare them.

## 8. Verification

Every row above runs at the three corners in every CI landing, on the extracted transconductor, bias block, power switch, capacitors and routed logic, with fixed-seed mismatch for f0 (at tt, slow and fast), ratio, THD and wake-up. Each drawn block has its own configuration, which passes the kit's DRC deck, an LVS match by netgen and one row on the extracted block alone: the transconductance of one unit, vcm's error, the reset delay, the capacitor plates' mismatch to substrate and the logic's two clk rises from reset to rdy (doc/layout.md, doc/flow.md). The whole macro passes the same DRC deck, an LVS match of all its devices, the abstract's check, f0 at one unit on its extraction at every corner and the gain at 1 kHz from a transient of its extraction at tt (doc/layout.md, section 8). The logic passes an Icarus reset test with no unknown output, a self-checking bench around the model in Verilator, and the kit's stock OpenROAD flow, routed with no violation and with positive setup and hold slack at the slow and fast Liberty corners with a 5 % derate. Before the corners were closed, each block's shortest bench ran at the crossings of supply, temperature and passives (doc/crossings.md). Five planted faults each turn a passing check into a failing one: the lp capacitor doubled (f0), a broken via in the transconductor's layout (LVS), an ibias diode with six fingers, drawn as the script reads it (the model's fitted Gm), a one-stage synchroniser (the logic bench), and a strap that the macro's floorplan leaves out (the whole macro's LVS). Every measurement that the benches and the model fit write has known-answer tests (doc/measurements.md, tests/measure).
