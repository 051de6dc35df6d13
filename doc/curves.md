# Nelba typical curves from transistor sweeps

## 1. Runs

The curves below extend the datasheet's rows over input amplitude, reference current, input common mode and mismatch. Every transistor figure comes from `signoff sim` on signoff/nelba.toml, or on signoff/curves/nelba_curves.toml, which includes it and adds the offset deck. Both simulate the transconductor, bias block, power switch, integrating capacitors and the logic's routed block from their extracted layouts (Magic, capacitance only), with the core's wiring estimated at 50 fF a node. These are the extracted leaves of the datasheet. Corners are tt (1.0 V, 27 C), slow (ss, 0.9 V, 0 C, wcs passives) and fast (ff, 1.1 V, 70 C, bcs passives). The sweeps are not part of the sign-off and set no row of the specification.

The make targets of records/curves.mk run the sweeps into build/curves on two cores, and records/curves.tcl reads each run's values.csv and writes the figures there (thd_amplitude.txt, iref.txt, cm.txt and offset.txt, each with a .summary). A point that printed no figure is written as failed and fails the target. The targets are listed below with the wall time of their runs on this machine, two jobs at a time.

| Target | Runs | Time |
|---|---|---|
| `make curve-thd` | 16 thd runs (tt and fast), the model records' THD record, the plot | 42 min |
| `make curve-iref` | 9 ac runs (tt, slow and fast) | 2 min |
| `make curve-cm` | 19 thd runs (tt, slow and fast) | 51 min |
| `make curve-offset` | 60 offset runs (20 samples at tt, slow and fast) and 3 with no mismatch | 5 min |
| `make curves` | all of the above, one after another | 100 min |
| `make curve-figures` | figures and plot again from the existing runs | 11 s |

The plot needs matplotlib in PYTHON_EXE, which `make curve-thd` installs from PyPI when it is missing.

## 2. Distortion against input amplitude

The thd bench wakes the whole macro from power-down at one unit, starts a 1 kHz differential tone at 150 us and demodulates the differential output over 2.5 to 4.5 ms, with harmonics 2 to 5 in the THD. The sweep sets the tone's peak (vin_pk) and runs at tt and fast:

```
signoff sim signoff/nelba.toml thd --corner tt --samples 0 --at vin_pk=0.025,0.05,0.1,0.15,0.2,0.3,0.4,0.5 -j 2 --out build/curves/thd_tt
signoff sim signoff/nelba.toml thd --corner fast --samples 0 --at vin_pk=0.025,0.05,0.1,0.15,0.2,0.25,0.3,0.35 -j 2 --out build/curves/thd_fast
```

The following table gives the figures at tt, from the extracted leaves.

| Input (mVpp, differential) | THD (dB) | HD2 (dB) | HD3 (dB) | Gain at 1 kHz (dB) |
|---|---|---|---|---|
| 50 | -83.37 | -86.50 | -88.78 | -0.199 |
| 100 | -80.23 | -88.21 | -81.67 | -0.207 |
| 200 | -68.31 | -87.90 | -68.40 | -0.241 |
| 300 | -59.43 | -85.37 | -59.45 | -0.304 |
| 400 | -52.86 | -82.80 | -52.87 | -0.402 |
| 600 | -45.89 | -74.76 | -45.92 | -0.666 |
| 800 | -41.35 | -71.85 | -41.36 | -1.048 |
| 1000 | -36.75 | -73.54 | -36.75 | -1.609 |

The figures at fast, from the same bench on the extracted leaves, are given below.

| Input (mVpp, differential) | THD (dB) | HD2 (dB) | HD3 (dB) | Gain at 1 kHz (dB) |
|---|---|---|---|---|
| 50 | -77.77 | -93.84 | -77.88 | -1.185 |
| 100 | -65.92 | -89.08 | -65.94 | -1.188 |
| 200 | -53.96 | -85.46 | -53.96 | -1.205 |
| 300 | -46.79 | -86.09 | -46.79 | -1.255 |
| 400 | -41.36 | -88.36 | -41.36 | -1.360 |
| 500 | -36.92 | -86.06 | -36.92 | -1.528 |
| 600 | -33.36 | -80.21 | -33.36 | -1.761 |
| 700 | -30.56 | -75.67 | -30.56 | -2.060 |

The 200 mVpp points are the sign-off's (-68.3 and -54.0 dB). The THD reaches -40 dB at 854 mVpp at tt and at 428 mVpp at fast. Both amplitudes are interpolated linearly in dB against the logarithm of the amplitude between the two points that bracket -40 dB (800 and 1000 mVpp at tt, 400 and 500 mVpp at fast). The third harmonic is the whole of the THD from 200 mVpp up at tt and over the whole sweep at fast, and from 100 mVpp up it rises by 11 to 16 dB for each doubling of the input. At 50 mVpp at tt the second harmonic (-86.5 dB) sets the THD. The second harmonic stays between -72 and -94 dB over both sweeps and does not follow the amplitude as a second-order term would, so the tt points at 50 and 100 mVpp, near -80 dB, stand close to the bench's floor. The gain at 1 kHz leaves the typical row's -1 to 1 dB at 800 mVpp at tt and the row's -2 to 1 dB at 700 mVpp at fast, both far beyond the 200 mVpp at which the rows apply.

The model curve is the one-unit record of the model records' distortion testbench (benches/model_thd_tb.sv, 20 to 400 mVpp), run in Verilator 5 by `make model-thd` with the model's tt fit, whose one-unit points `tclsh records/curves.tcl model` takes from build/records. It gave -79.93, -67.46, -59.74 and -53.88 dB at 100, 200, 300 and 400 mVpp, within 1.1 dB of the transistors at tt. The model records (section 2) give -66.8 dB at 200 mVpp from an earlier run of the model, 0.7 dB above this run. No model curve is drawn at fast, whose fit the model records leave to `make records-corners`.

![THD against input amplitude at tt and fast, transistors on the extracted leaves and the model's tt fit](plots/thd_amplitude.png)

The plot is generated by doc/plots/thd_amplitude.py (`make curve-thd`) from the two sweeps above and the model run, and is committed with its generator.

## 3. Centre frequency against the reference current

The ac bench takes the reference from the bench's PTAT source through its PMOS mirror, whose current at 27 C is iref. The sweep runs it at every corner:

```
signoff sim signoff/nelba.toml ac --corner tt,slow,fast --samples 0 --at iref=80n,100n,120n -j 2 --out build/curves/iref
```

The table gives f0 at one unit on the extracted leaves, and its sensitivity, the relative change of f0 from 80 to 120 nA over the relative change of iref (0.4), both taken against the 100 nA point.

| Corner | f0 at 80 nA (Hz) | f0 at 100 nA (Hz) | f0 at 120 nA (Hz) | Sensitivity (% of f0 per % of iref) |
|---|---|---|---|---|
| tt | 799.7 | 937.6 | 1064.3 | 0.705 |
| slow | 670.3 | 784.8 | 889.7 | 0.699 |
| fast | 1024.3 | 1193.6 | 1349.9 | 0.682 |

f0 follows iref with a power of about 0.7 (0.705 at tt between 80 and 120 nA on logarithmic axes), and not one to one, as the datasheet and the note on f0 over mismatch had stated before this sweep; both now give 0.7. The pair runs in moderate inversion, where gm/ID falls as the current rises, which would give a power under one; no run has separated that cause. At 80 nA the slow corner's f0 of 670.3 Hz is below the 750 Hz limit, and at 120 nA the fast corner's 1349.9 Hz is above 1250 Hz. These points are outside the 100 nA reference that the specification gives, so they judge no row. They show that a reference error of about -6 % at slow or +7 % at fast, with the 0.7 sensitivity, would take f0 to the window's edge. The ratio of four to one unit stays between 3.960 and 3.979 and Q at one unit between 0.943 and 1.006 over the sweep.

## 4. Input common-mode range

The driving stage's common mode is shifted from vcm by vin_shift, with the thd bench otherwise as in section 2 at 200 mVpp. A shift is met when the gain at 1 kHz holds the gain rows (-1 to 1 dB at tt, -2 to 1 dB at slow and fast) and the THD holds at most -40 dB. The sweep ran at 100 mV steps at every corner, and then once near each edge:

```
signoff sim signoff/nelba.toml thd --corner tt,slow,fast --samples 0 --at vin_shift=-0.2,-0.1,0.1,0.2 -j 2 --out build/curves/cm
signoff sim signoff/nelba.toml thd --corner tt --samples 0 --at vin_shift=-0.18,0.14 -j 2 --out build/curves/cm_tt
signoff sim signoff/nelba.toml thd --corner fast --samples 0 --at vin_shift=-0.25,0.12 -j 2 --out build/curves/cm_fast
signoff sim signoff/nelba.toml thd --corner slow --samples 0 --at vin_shift=-0.3,0,0.18 -j 2 --out build/curves/cm_slow
```

The zero shift at tt and fast is the 200 mVpp point of section 2. The table gives every point on the extracted leaves, with the figure that missed.

| Corner | Shift (mV) | Input common mode (V) | Gain at 1 kHz (dB) | THD (dB) | Status |
|---|---|---|---|---|---|
| tt | -200 | 0.300 | 1.127 | -63.74 | missed, gain |
| tt | -180 | 0.320 | 0.973 | -64.48 | met |
| tt | -100 | 0.400 | 0.395 | -66.66 | met |
| tt | 0 | 0.500 | -0.241 | -68.31 | met |
| tt | +100 | 0.600 | -0.798 | -69.48 | met |
| tt | +140 | 0.640 | -1.005 | -69.90 | missed, gain |
| tt | +200 | 0.700 | -1.303 | -70.57 | missed, gain |
| slow | -300 | 0.150 | 0.700 | -57.51 | met |
| slow | -200 | 0.250 | 0.006 | -59.11 | met |
| slow | -100 | 0.350 | -0.597 | -60.25 | met |
| slow | 0 | 0.450 | -1.126 | -61.19 | met |
| slow | +100 | 0.550 | -1.607 | -62.07 | met |
| slow | +180 | 0.630 | -1.966 | -62.74 | met |
| slow | +200 | 0.650 | -2.053 | -62.90 | missed, gain |
| fast | -250 | 0.300 | -0.835 | -37.63 | missed, THD |
| fast | -200 | 0.350 | -0.269 | -43.48 | met |
| fast | -100 | 0.450 | -0.533 | -50.79 | met |
| fast | 0 | 0.550 | -1.205 | -53.96 | met |
| fast | +100 | 0.650 | -1.869 | -55.71 | met |
| fast | +120 | 0.670 | -2.008 | -55.90 | missed, gain |
| fast | +200 | 0.750 | -2.470 | -56.95 | missed, gain |

The input common mode is vcm plus the shift, with vcm at half the supply (0.4995, 0.4496 and 0.5499 V at tt, slow and fast in the offset deck's runs with no mismatch, section 5). Over the met shifts the gain at 1 kHz falls by 5.5 to 6 dB a volt as the input common mode rises. Only the input transconductor's inputs see the shift, and its Gm changes with its input common mode (KCI, Nelba real-number model, section 4), while the damping transconductor's inputs stay on bp. The THD rises as the common mode falls, slowly at tt and slow and steeply at fast, where it misses -40 dB between -200 and -250 mV.

The range is summarised below. Its edges are interpolated linearly in the figure that missed, between the last met and the first missed shift.

| Corner | Met from (mV) | Met to (mV) | Estimated edges (mV) | Edges as input common mode (V) | Set by |
|---|---|---|---|---|---|
| tt | -180 | +100 | -183 and +139 | 0.317 to 0.639 | gain 1 dB below, gain -1 dB above |
| slow | -300 | +180 | beyond -300 and +188 | under 0.150 to 0.638 | not reached below, gain -2 dB above |
| fast | -200 | +100 | -230 and +119 | 0.320 to 0.669 | THD -40 dB below, gain -2 dB above |

The range is narrowest at tt, 322 mV wide, whose tighter gain row sets both edges, and then at fast, 349 mV, where the THD sets the lower edge. As a shift from vcm, which the driving stage follows, every corner holds from -183 to +119 mV. As an absolute level, every corner holds from 0.320 to 0.638 V. At slow the lower edge was not reached at -300 mV, and no shift beyond it was run.

## 5. Output offset over mismatch

benches/offset.sp holds the filter core and bias block as the ac bench does, at one unit with the inputs at vcm through the driving stage, and prints the differential output offset v(outp) - v(outn) and the output common mode less vcm from an operating point. A run whose operating point fails, or whose vcm is below 0.3 V, prints no figure. It runs with 20 fixed-seed mismatch samples at each corner:

```
signoff sim signoff/curves/nelba_curves.toml offset --corner tt,slow,fast --samples 20 -j 2 --out build/curves/offset
```

The table gives the mean, sigma and worst sample (largest magnitude, with its sign) of the 20 samples at each corner, on the extracted leaves.

| Corner | Output offset mean (mV) | Output offset sigma (mV) | Output offset worst (mV) | Common-mode error mean (mV) | Common-mode error sigma (mV) | Common-mode error worst (mV) |
|---|---|---|---|---|---|---|
| tt | -0.85 | 4.68 | -10.93 | -2.82 | 3.52 | -8.35 |
| slow | -1.22 | 5.01 | -11.15 | 0.02 | 3.61 | 6.68 |
| fast | -0.55 | 4.08 | -9.88 | -4.46 | 3.50 | -10.11 |

With no mismatch (the same deck with `--samples 0`, build/curves/offset_nominal) the output offset is under 0.1 uV and the common-mode error is -1.50, 1.33 and -3.14 mV at tt, slow and fast, which is most of the mean error above. The worst offset, 11.2 mV at slow, is 11 % of the output's peak at full scale (about 100 mV). The specification gives no limit for either figure, so the configuration holds them in stretch rows with no bound, which print every sample and gate nothing.

## 6. Points not run or failed

Every point listed in sections 2 to 5 ran and printed its figures. The points below missed a row or were not run.

| Sweep | Point | Result |
|---|---|---|
| THD against amplitude, tt | 1000 mVpp | THD -36.75 dB and gain -1.609 dB, beyond the THD and typical gain rows, and 800 mVpp also misses the typical gain row (-1.048 dB) |
| THD against amplitude, fast | 500 to 700 mVpp | THD above -40 dB, and 700 mVpp also misses the gain row (-2.060 dB) |
| THD against amplitude, slow | every amplitude | not run |
| Model THD against amplitude, fast and slow | every amplitude | not run, because the model's fit at those corners comes from `make records-corners` |
| Reference current, slow | 80 nA | f0 670.3 Hz, under the 750 Hz limit |
| Reference current, fast | 120 nA | f0 1349.9 Hz, over the 1250 Hz limit |
| Common-mode range | the shifts marked missed in section 4 | as listed there |
| Common-mode range, slow | under -300 mV | not run |
| Output offset | every sample | ran, with no limit in the specification to judge it by |

The samples of the offset deck all found their operating point after ngspice's dynamic gmin stepping, which the deck accepts because the figures it prints come from the converged solution.
