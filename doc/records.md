# Nelba model records

## 1. Records

The real-number model of the macro (models/nelba_bpf.sv with the logic logic/nelba_ctrl.sv) runs in Verilator 5.046 with its parameter defaults, which are the fit of the model bench at tt, 1.0 V, 27 C to the extracted transconductor. Three testbenches take records that are too long for the sign-off run: distortion against input amplitude, the band-pass response, and a long output noise spectrum. Each testbench wakes the model with en and a 32.768 kHz clk, waits for rdy, and drives the differential input about VCM. One point of each record is then compared with a transistor run at tt (section 5).

The make targets are listed below with their run times on this machine, one core each.

| Target | Testbench or run | Record | Time |
|---|---|---|---|
| `make model-thd` | benches/model_thd_tb.sv | THD at 20 to 400 mVpp, one, two and four units | 11 s |
| `make model-response` | benches/model_response_tb.sv | gain and phase from 100 Hz to 20 kHz, f0, peak gain and Q | 22 s |
| `make model-spectrum` | benches/model_spectrum_tb.sv | 16 s noise record at one unit, densities, integrated noise | 3 min |
| `make records-transistor` | ac, noise and thd benches at tt | transistor figures for the comparison | 4.8 min |
| `make records` | all of the above, then the comparison | | 8 min |

records/model_records.tcl builds and runs each testbench and writes its data (model_thd.dat, model_response.dat, model_spectrum.dat) and its figures (the .summary files) to build/records. `make records-compare` alone writes build/records/comparison.txt from the existing records and runs. A testbench that fails to build, stops, or prints a line that the script cannot parse fails the target.

## 2. Distortion against amplitude

The tone is at the nominal centre of each unit count (1, 2 and 4 kHz), with the model's noise off (NOISE_W = 0). The macro is woken again for each count. After each amplitude step the testbench waits 12 ms, then demodulates the differential output at harmonics 1 to 5 and the input at the fundamental over 8 ms, which is a whole number of periods at every count. THD takes harmonics 2 to 5.

The table gives the THD in dB of `make model-thd`.

| Input (mVpp, differential) | 1 unit, 1 kHz | 2 units, 2 kHz | 4 units, 4 kHz |
|---|---|---|---|
| 20 | -122.6 | -123.9 | -127.0 |
| 50 | -107.0 | -108.4 | -111.5 |
| 100 | -96.1 | -97.7 | -100.8 |
| 200 | -89.9 | -90.7 | -88.7 |
| 300 | -78.0 | -76.5 | -74.0 |
| 400 | -65.4 | -64.7 | -63.5 |

The third harmonic is the whole of the THD, and the record also keeps the third harmonic of lp. The model's transfer curve is odd, so the even harmonics sit at the numerical floor, below -280 dB. The gain at the tone falls from -0.21 dB at 20 mVpp to -0.32 dB at 400 mVpp at one unit (-0.236 dB at 200 mVpp). Every point is far below the specification's -40 dB, which applies at 200 mVpp and one unit. Section 6.1 explains why the model's distortion must not be read as the macro's.

## 3. Band-pass response

A 10 mV peak tone steps from 100 Hz to 20 kHz, 10 points a decade, with the noise off. At each frequency the testbench waits 10 ms, then demodulates output and input over the same samples for at least 4 ms and 4 periods, so that the window's end effects cancel in their ratio. f0 is found by bisection of the phase zero between the two sweep points that straddle it (16 halvings), the peak gain is the gain at f0, and the band edges are found the same way where the gain crosses the peak less 3.0103 dB. Q is f0 / (fhi - flo). The model integrates in 0.25 us steps with the input held over each step, which adds about half a step of delay (0.9 deg at 20 kHz, under 0.05 % on f0).

The figures of `make model-response` are given below.

| Figure | 1 unit | 2 units | 4 units |
|---|---|---|---|
| f0 (Hz) | 929.93 | 1855.83 | 3695.63 |
| peak gain (dB) | -0.125 | -0.124 | -0.122 |
| lower band edge (Hz) | 577.94 | 1154.24 | 2301.79 |
| upper band edge (Hz) | 1502.88 | 2999.16 | 5971.93 |
| Q | 1.0054 | 1.0059 | 1.0070 |

The ratio of the four-unit to the one-unit f0 is 3.974. Every figure meets its limit (f0 at one unit 750 to 1250 Hz, ratio 3.4 to 4.6, Q 0.9 to 1.1, peak gain -1 to 1 dB).

The sweep itself is tabulated below, gain in dB and phase in degrees.

| Frequency (Hz) | 1 unit gain | 1 unit phase | 2 units gain | 2 units phase | 4 units gain | 4 units phase |
|---|---|---|---|---|---|---|
| 100 | -19.52 | 81.9 | -25.56 | 83.1 | -31.51 | 80.9 |
| 126 | -17.50 | 80.7 | -23.56 | 83.1 | -29.54 | 82.1 |
| 158 | -15.45 | 78.9 | -21.55 | 82.7 | -27.55 | 82.8 |
| 200 | -13.38 | 76.5 | -19.54 | 81.9 | -25.56 | 83.1 |
| 251 | -11.27 | 73.1 | -17.51 | 80.7 | -23.56 | 83.1 |
| 316 | -9.10 | 68.5 | -15.46 | 78.9 | -21.55 | 82.7 |
| 398 | -6.86 | 62.1 | -13.39 | 76.5 | -19.54 | 81.9 |
| 501 | -4.56 | 52.7 | -11.28 | 73.1 | -17.51 | 80.7 |
| 631 | -2.30 | 38.5 | -9.11 | 68.6 | -15.46 | 78.9 |
| 794 | -0.56 | 17.6 | -6.87 | 62.1 | -13.39 | 76.5 |
| 1000 | -0.21 | -8.3 | -4.57 | 52.7 | -11.28 | 73.1 |
| 1259 | -1.52 | -31.8 | -2.31 | 38.6 | -9.11 | 68.5 |
| 1585 | -3.66 | -48.5 | -0.56 | 17.7 | -6.87 | 62.1 |
| 1995 | -5.97 | -59.5 | -0.21 | -8.3 | -4.56 | 52.7 |
| 2512 | -8.24 | -67.1 | -1.52 | -31.8 | -2.30 | 38.5 |
| 3162 | -10.44 | -72.4 | -3.66 | -48.5 | -0.55 | 17.5 |
| 3981 | -12.57 | -76.4 | -5.97 | -59.6 | -0.21 | -8.6 |
| 5012 | -14.65 | -79.4 | -8.24 | -67.2 | -1.53 | -32.1 |
| 6310 | -16.71 | -81.8 | -10.44 | -72.6 | -3.68 | -48.8 |
| 7943 | -18.74 | -83.7 | -12.57 | -76.6 | -5.99 | -59.9 |
| 10000 | -20.76 | -85.1 | -14.65 | -79.7 | -8.27 | -67.5 |
| 12589 | -22.78 | -86.4 | -16.71 | -82.1 | -10.46 | -72.9 |
| 15849 | -24.79 | -87.4 | -18.74 | -84.0 | -12.59 | -77.0 |
| 19953 | -26.79 | -88.2 | -20.77 | -85.6 | -14.68 | -80.1 |

The phase stays below 90 deg at low frequency and turns back towards zero below about 200 Hz at four units, because the output conductance makes both integrators lossy.

## 4. Output noise spectrum

The model runs with its noise defaults (NOISE_W 794.2 nV/sqrt(Hz) white, flicker corner NOISE_F 933 Hz) and SEED 1, at one unit, with no input. The record starts 0.5 s after rdy, because the 1 Hz flicker section starts from zero, and lasts 16 s. Each sample is the mean of 32 model steps (8 us, 125 kHz), and that boxcar is the anti-alias filter. Two averaged periodograms (Welch, Hann window, half overlap) are taken in Tcl. Above 200 Hz they use 4096-sample segments at 125 kHz (30.5 Hz bins, 975 segments). Below 200 Hz a further mean of 32 samples gives 3906 Hz, and 4096-sample segments give 0.95 Hz bins (29 segments). The droop of each boxcar is divided out. Each density is the mean over a band about its frequency, a twentieth of a decade wide above 200 Hz and a tenth below, and its standard error comes from the scatter of the segments' own band means. The periodogram is checked against a sine and white noise of known power before each record is analysed.

The table gives the densities of `make model-spectrum`, the density that the model's linearised equations predict with the same parameters (also written by `make model-spectrum`), and the transistor's .noise at tt (plot_noise deck, section 7).

| Frequency (Hz) | Model record (nV/sqrt(Hz)) | Standard error (%) | Model equations (nV/sqrt(Hz)) | Transistor .noise (nV/sqrt(Hz)) |
|---|---|---|---|---|
| 10 | 7099 | 7.5 | 7834 | 7647 |
| 17.8 | 6232 | 5.1 | 5761 | 5761 |
| 31.6 | 3797 | 3.5 | 4252 | 4358 |
| 56.2 | 3279 | 2.5 | 3335 | 3326 |
| 100 | 2721 | 2.5 | 2661 | 2588 |
| 178 | 2149 | 1.9 | 2113 | 2107 |
| 316 | 1854 | 1.6 | 1875 | 1909 |
| 562 | 2086 | 1.4 | 2110 | 2106 |
| 1000 | 2159 | 1.1 | 2149 | 2122 |
| 1778 | 1009 | 0.9 | 1016 | 1020 |
| 3162 | 479 | 0.6 | 472 | 477 |
| 5623 | 245 | 0.5 | 244 | 245 |
| 10000 | 131.5 | 0.4 | 131.3 | 131.8 |
| 17783 | 71.9 | 0.3 | 72.0 | 72.4 |

Integrated bin by bin from 10 Hz to 20 kHz, the model's output noise is 92.83 uV rms, a dynamic range of 57.63 dB against 70.7 mV rms. That meets the specification's 55 dB and misses its 62 dB stretch goal.

## 5. Model against transistor

The transistor figures come from `make records-transistor`, which runs `signoff sim signoff/nelba.toml ac noise thd --corner tt --samples 0 -j 2 --out build/records/transistor`. In every bench the transconductor is simulated from its extracted layout (Magic, capacitance only), and the bias block, power switch and logic from their schematics. The ac and noise benches run the filter core with the bias block, and the thd bench runs the whole macro from power-down. The model figures come from the model with its tt fit, in the records above. The transistor benches drive each input through 10 kohm and load each output with a cap_cmim, and the model's node capacitances include that load. The ac bench's gain is taken from the source, ahead of the 10 kohm, and the thd bench's from the pins.

The comparison is tabulated below. A level in dB is compared as the ratio of the two amplitudes.

| Record | Figure | Model | Transistor | Difference | Within 5 % |
|---|---|---|---|---|---|
| distortion | THD, 200 mVpp, 1 kHz, one unit (dB) | -89.90 | -67.52 | -22.4 dB (-92 %) | no |
| distortion | third harmonic, same point (dB) | -89.90 | -67.64 | -22.3 dB (-92 %) | no |
| distortion | gain at 1 kHz, 200 mVpp, one unit (dB) | -0.236 | -0.265 | +0.03 dB (+0.3 %) | yes |
| response | f0, one unit (Hz) | 929.93 | 931.24 | -0.14 % | yes |
| response | Q, one unit | 1.0054 | 1.0051 | +0.03 % | yes |
| response | peak gain, one unit (dB) | -0.125 | -0.137 | +0.01 dB (+0.1 %) | yes |
| response | f0, four units (Hz) | 3695.6 | 3700.6 | -0.13 % | yes |
| response | Q, four units | 1.0070 | 1.0093 | -0.23 % | yes |
| response | peak gain, four units (dB) | -0.122 | -0.107 | -0.01 dB (-0.2 %) | yes |
| response | f0 ratio, four to one unit | 3.9741 | 3.9738 | +0.01 % | yes |
| spectrum | density at 10 Hz (nV/sqrt(Hz)) | 7099 | 7647 | -7.2 % | no |
| spectrum | density at 100 Hz (nV/sqrt(Hz)) | 2721 | 2588 | +5.2 % | no |
| spectrum | density at 1 kHz (nV/sqrt(Hz)) | 2159 | 2122 | +1.8 % | yes |
| spectrum | density at 10 kHz (nV/sqrt(Hz)) | 131.5 | 131.8 | -0.2 % | yes |
| spectrum | noise, 10 Hz to 20 kHz (uV rms) | 92.83 | 92.19 | +0.7 % | yes |
| spectrum | dynamic range (dB) | 57.63 | 57.69 | -0.06 dB (-0.7 %) | yes |

The plot_thd deck (section 7) measured the transistor THD at 200 mVpp at the centre of the other counts as well. It gave -68.3 dB at two units and 2 kHz and -69.0 dB at four units and 4 kHz, against -90.7 and -88.7 dB in the model.

## 6. Failures and model problems

### 6.1 The model's distortion is 22 dB below the transistor's

At 200 mVpp, 1 kHz and one unit the model gives -89.9 dB of THD and the thd bench -67.5 dB, and the gap is about the same at two and four units. The model's only nonlinearity is the fitted odd transfer curve of one transconductor (K3, K5), applied alike to all four. Its K3 gives 0.28 % of third harmonic for one transconductor at 100 mV peak, close to the 0.286 % of the device bench at tt in the last sign-off run. In the loop, however, the input and damping transconductors see nearly the same voltage near f0, and the third-order terms of the integrator and feedback transconductors largely cancel at bp. In `make model-thd` the third harmonic of lp is -61.2 dB at 200 mVpp and one unit while bp carries -89.9 dB. The transistor loop does not cancel to that degree, and the mechanism is not identified here. Candidates are the signal dependence of the output conductance and of the bulk-driven pair's well capacitance, and the difference between the input transconductor, driven from the pins, and the damping transconductor, driven from bp. Until the model carries such a term, its THD is not a prediction of the macro's, and the thd row of the sign-off rests on the transistor bench only. The model's response and noise are not affected.

### 6.2 Noise densities at 10 Hz and 100 Hz differ by more than 5 %

The record's density is 7.2 % low at 10 Hz and 5.2 % high at 100 Hz, with standard errors of 7.5 % and 2.5 %. Over the whole low band the record scatters by up to three standard errors (31.6 Hz is 13 % low). The density from the model's own equations is within 2.9 % of the transistor at every frequency in the table, including 10 Hz (+2.5 %) and 100 Hz (+2.9 %), so the difference is the scatter of a 16 s record, not the model. The integrated noise, which the dynamic range uses, agrees within 0.7 %. The standard error falls as the square root of the record length, so a third of the 10 Hz error would need a record nine times as long (about 25 minutes).

### 6.3 Dynamic range stretch goal

The dynamic range is 57.6 dB in the model and 57.7 dB in the transistor run, so both miss the specification's 62 dB stretch goal while meeting the 55 dB limit.

## 7. Plots

The datasheet plots in doc/plots are generated by doc/plots/make_plots.tcl, which reads the model records in build/records and the transistor plot runs in build/plots/runs, writes the gnuplot scripts and data to build/plots, and runs gnuplot. `make plots` runs the steps of `make records`, then those of `make plot-runs`, then the script (18.5 minutes in all on this machine). The script alone redraws the plots from existing runs. The plot decks are configured in signoff/plots/nelba_plots.toml, which includes the sign-off configuration, and `make plot-runs` runs them at tt with these commands:

```
signoff sim signoff/plots/nelba_plots.toml plot_ac plot_noise --corner tt --samples 0 -j 2 --out build/plots/runs/ac_noise
signoff sim signoff/plots/nelba_plots.toml plot_wake --corner tt --samples 0 --at units=1,4 -j 2 --out build/plots/runs/wake
signoff sim signoff/plots/nelba_plots.toml plot_thd --corner tt --samples 0 --at units=2,4 -j 1 --out build/plots/runs/thd
```

The plots and their sources are listed below.

| Plot | Curves | Transistor source (tt) | Model source |
|---|---|---|---|
| response.png | gain and phase at one, two and four units | plot_ac, filter core and bias, extracted transconductor | `make model-response` |
| noise.png | differential output density at one unit | plot_noise, .noise of the filter core and bias, extracted transconductor | `make model-spectrum` |
| thd.png | THD against input amplitude, with the transistor points at 200 mVpp | thd bench (one unit), plot_thd (two and four units), whole macro | `make model-thd` |
| wake.png | output common mode, en and rdy after en, one and four units | plot_wake, whole macro, extracted transconductor, schematic bias, power switch and logic | none |

plot_ac sweeps 50 points a decade, so the f0 it prints (931.5 Hz at one unit) is an interpolation, and the comparison of section 5 uses the ac bench's 200 points a decade. In the wake-up runs rdy rises 60.0 us after en at both counts, and the output common mode settles to 0.497 V.

![Band-pass response](plots/response.png)

![Output noise](plots/noise.png)

![THD against amplitude](plots/thd.png)

![Wake-up](plots/wake.png)
