# Nelba model records

## 1. Records

The real-number model of the macro (models/nelba_bpf.sv with the logic logic/nelba_ctrl.sv) runs in Verilator 5.046 with its parameter defaults, which are the fit of the model bench at tt, 1.0 V, 27 C to the extracted transconductor. Three testbenches take records that are too long for the sign-off run: distortion against input amplitude, the band-pass response, and a long output noise spectrum. Each testbench wakes the model with en and a 32.768 kHz clk, waits for rdy, and drives the differential input about VCM. Points of each record are then compared with transistor runs at tt (section 5), and the distortion at 200 mVpp also at slow and fast, with each corner's fit (section 6).

The make targets are listed below with their run times on this machine, one core each.

| Target | Testbench or run | Record | Time |
|---|---|---|---|
| `make model-thd` | benches/model_thd_tb.sv | THD at 20 to 400 mVpp, one, two and four units | 11 s |
| `make model-response` | benches/model_response_tb.sv | gain and phase from 100 Hz to 20 kHz, f0, peak gain and Q | 22 s |
| `make model-spectrum` | benches/model_spectrum_tb.sv | 16 s noise record at one unit, densities, integrated noise | 3 min |
| `make records-transistor` | ac, noise and thd benches, and the thd_nodes deck, at tt | transistor figures for the comparison | 6 min |
| `make records-corners` | model and thd benches at tt, slow and fast, then model_thd_tb with each corner's fit | distortion and gain at 200 mVpp at every corner | 8 min, three cores |
| `make records` | all of the above, with the comparison | | 17 min |

records/model_records.tcl builds and runs each testbench and writes its data (model_thd.dat, model_response.dat, model_spectrum.dat) and its figures (the .summary files) to build/records. `make records-compare` alone writes build/records/comparison.txt from the existing records and runs, and `make records-corners` writes build/records/corners.txt. The thd_nodes deck (benches/thd_nodes.sp, configured in signoff/plots/nelba_plots.toml) runs the filter core and bias block at 200 mVpp and 1 kHz and prints the third harmonic of bp and lp and the second harmonic of their common modes, which the model's distortion rests on. A testbench that fails to build, stops, or prints a line that the script cannot parse fails the target.

## 2. Distortion against amplitude

The tone is at the nominal centre of each unit count (1, 2 and 4 kHz), with the model's noise off (NOISE_W = 0). The macro is woken again for each count. After each amplitude step the testbench waits 12 ms, then demodulates the differential output at harmonics 1 to 5 and the input at the fundamental over 8 ms, which is a whole number of periods at every count. THD takes harmonics 2 to 5.

The table gives the THD in dB of `make model-thd`, and the second harmonic of the output common mode at one unit.

| Input (mVpp, differential) | 1 unit, 1 kHz | 2 units, 2 kHz | 4 units, 4 kHz | Common mode at 2 kHz, 1 unit (mV) |
|---|---|---|---|---|
| 20 | -107.3 | -107.3 | -107.3 | 0.037 |
| 50 | -91.3 | -91.3 | -91.4 | 0.23 |
| 100 | -79.2 | -79.2 | -79.2 | 0.94 |
| 200 | -66.8 | -66.8 | -66.8 | 3.83 |
| 300 | -59.1 | -59.2 | -59.2 | 8.86 |
| 400 | -53.4 | -53.5 | -53.5 | 16.3 |

The third harmonic is the whole of the THD. It rises by 12 dB for each doubling of the input, as a third-order term does, because it comes from the Gm of the inner transconductors modulated by their inputs' common mode, which falls with the square of the swing (doc/model.md, section 1). The model is symmetric, so the even harmonics sit at the numerical floor, below -280 dB. The gain at the tone falls from -0.22 dB at 20 mVpp to -0.43 dB at 400 mVpp at one unit (-0.268 dB at 200 mVpp). The record is nearly the same at every count, because the model's terms are relative to Gm and the common-mode terms are fitted at one unit. Every point meets the specification's -40 dB, which applies at 200 mVpp and one unit.

## 3. Band-pass response

A 10 mV peak tone steps from 100 Hz to 20 kHz, 10 points a decade, with the noise off. At each frequency the testbench waits 10 ms, then demodulates output and input over the same samples for at least 4 ms and 4 periods, so that the window's end effects cancel in their ratio. f0 is found by bisection of the phase zero between the two sweep points that straddle it (16 halvings), the peak gain is the gain at f0, and the band edges are found the same way where the gain crosses the peak less 3.0103 dB. Q is f0 / (fhi - flo). The model integrates in 0.25 us steps with the input held over each step, which adds about half a step of delay (0.9 deg at 20 kHz, under 0.05 % on f0).

The figures of `make model-response` are given below.

| Figure | 1 unit | 2 units | 4 units |
|---|---|---|---|
| f0 (Hz) | 929.97 | 1855.90 | 3695.78 |
| peak gain (dB) | -0.133 | -0.131 | -0.127 |
| lower band edge (Hz) | 577.85 | 1154.07 | 2301.57 |
| upper band edge (Hz) | 1503.63 | 3000.53 | 5974.03 |
| Q | 1.0045 | 1.0051 | 1.0064 |

The ratio of the four-unit to the one-unit f0 is 3.974. Every figure meets its limit (f0 at one unit 750 to 1250 Hz, ratio 3.4 to 4.6, Q 0.9 to 1.1, peak gain -1 to 1 dB).

The sweep itself is tabulated below, gain in dB and phase in degrees.

| Frequency (Hz) | 1 unit gain | 1 unit phase | 2 units gain | 2 units phase | 4 units gain | 4 units phase |
|---|---|---|---|---|---|---|
| 100 | -19.53 | 81.7 | -25.56 | 82.8 | -31.51 | 80.5 |
| 126 | -17.50 | 80.5 | -23.56 | 82.9 | -29.54 | 81.8 |
| 158 | -15.45 | 78.8 | -21.55 | 82.5 | -27.55 | 82.5 |
| 200 | -13.38 | 76.4 | -19.54 | 81.8 | -25.56 | 82.9 |
| 251 | -11.27 | 73.1 | -17.51 | 80.6 | -23.56 | 83.0 |
| 316 | -9.11 | 68.5 | -15.47 | 78.8 | -21.55 | 82.6 |
| 398 | -6.87 | 62.0 | -13.39 | 76.4 | -19.54 | 81.8 |
| 501 | -4.56 | 52.6 | -11.28 | 73.1 | -17.51 | 80.6 |
| 631 | -2.31 | 38.5 | -9.12 | 68.5 | -15.47 | 78.9 |
| 794 | -0.57 | 17.6 | -6.88 | 62.1 | -13.39 | 76.4 |
| 1000 | -0.22 | -8.3 | -4.57 | 52.7 | -11.28 | 73.1 |
| 1259 | -1.52 | -31.8 | -2.31 | 38.5 | -9.12 | 68.5 |
| 1585 | -3.66 | -48.4 | -0.57 | 17.7 | -6.87 | 62.0 |
| 1995 | -5.97 | -59.5 | -0.22 | -8.3 | -4.56 | 52.6 |
| 2512 | -8.24 | -67.1 | -1.52 | -31.8 | -2.30 | 38.5 |
| 3162 | -10.44 | -72.4 | -3.66 | -48.5 | -0.56 | 17.5 |
| 3981 | -12.57 | -76.4 | -5.97 | -59.6 | -0.22 | -8.6 |
| 5012 | -14.65 | -79.4 | -8.24 | -67.2 | -1.53 | -32.1 |
| 6310 | -16.71 | -81.8 | -10.44 | -72.6 | -3.68 | -48.8 |
| 7943 | -18.74 | -83.6 | -12.57 | -76.6 | -6.00 | -59.9 |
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
| 10 | 7097 | 7.5 | 7832 | 7647 |
| 17.8 | 6229 | 5.1 | 5760 | 5761 |
| 31.6 | 3796 | 3.5 | 4250 | 4358 |
| 56.2 | 3278 | 2.5 | 3334 | 3326 |
| 100 | 2720 | 2.5 | 2661 | 2588 |
| 178 | 2148 | 1.9 | 2113 | 2107 |
| 316 | 1854 | 1.6 | 1874 | 1909 |
| 562 | 2085 | 1.4 | 2108 | 2106 |
| 1000 | 2158 | 1.1 | 2147 | 2122 |
| 1778 | 1009 | 0.9 | 1016 | 1020 |
| 3162 | 479 | 0.6 | 472 | 477 |
| 5623 | 245 | 0.5 | 244 | 245 |
| 10000 | 131 | 0.4 | 131 | 131.8 |
| 17783 | 71.9 | 0.3 | 72.0 | 72.4 |

Integrated bin by bin from 10 Hz to 20 kHz, the model's output noise is 92.78 uV rms, a dynamic range of 57.64 dB against 70.7 mV rms. That meets the specification's 55 dB and misses its 62 dB stretch goal.

## 5. Model against transistor

The transistor figures come from `make records-transistor`, which runs `signoff sim signoff/nelba.toml ac noise thd --corner tt --samples 0 -j 2 --out build/records/transistor` and then `signoff sim signoff/plots/nelba_plots.toml thd_nodes --corner tt --samples 0 -j 1 --out build/records/nodes`. In every bench the transconductor is simulated from its extracted layout (Magic, capacitance only), and the bias block, power switch and logic from their schematics. The ac and noise benches and the thd_nodes deck run the filter core with the bias block, and the thd bench runs the whole macro from power-down. The model figures come from the model with its tt fit, in the records above. The transistor benches drive each input through 10 kohm and load each output with a cap_cmim, and the model's node capacitances include that load. The ac bench's gain is taken from the source, ahead of the 10 kohm, and the thd bench's from the pins.

The comparison is tabulated below. A level in dB is compared as the ratio of the two amplitudes.

| Record | Figure | Model | Transistor | Difference | Within 5 % |
|---|---|---|---|---|---|
| distortion | THD, 200 mVpp, 1 kHz, one unit (dB) | -66.76 | -67.52 | +0.76 dB (+9.1 %) | no |
| distortion | third harmonic, same point (dB) | -66.76 | -67.64 | +0.88 dB (+10.7 %) | no |
| distortion | gain at 1 kHz, 200 mVpp, one unit (dB) | -0.268 | -0.265 | -0.003 dB (-0.03 %) | yes |
| distortion | third harmonic of lp, same point (dB, thd_nodes) | -65.41 | -64.40 | -1.01 dB (-11.0 %) | no |
| distortion | output common mode at 2 kHz, same point (mV, thd_nodes) | 3.828 | 3.245 | +17.9 % | no |
| response | f0, one unit (Hz) | 929.97 | 931.24 | -0.14 % | yes |
| response | Q, one unit | 1.0045 | 1.0051 | -0.06 % | yes |
| response | peak gain, one unit (dB) | -0.133 | -0.137 | +0.004 dB (+0.05 %) | yes |
| response | f0, four units (Hz) | 3695.8 | 3700.6 | -0.13 % | yes |
| response | Q, four units | 1.0064 | 1.0093 | -0.29 % | yes |
| response | peak gain, four units (dB) | -0.127 | -0.107 | -0.02 dB (-0.23 %) | yes |
| response | f0 ratio, four to one unit | 3.9741 | 3.9738 | +0.01 % | yes |
| spectrum | density at 10 Hz (nV/sqrt(Hz)) | 7097 | 7647 | -7.2 % | no |
| spectrum | density at 100 Hz (nV/sqrt(Hz)) | 2720 | 2588 | +5.1 % | no |
| spectrum | density at 1 kHz (nV/sqrt(Hz)) | 2158 | 2122 | +1.7 % | yes |
| spectrum | density at 10 kHz (nV/sqrt(Hz)) | 131.5 | 131.8 | -0.2 % | yes |
| spectrum | noise, 10 Hz to 20 kHz (uV rms) | 92.78 | 92.19 | +0.6 % | yes |
| spectrum | dynamic range (dB) | 57.64 | 57.69 | -0.06 dB (-0.6 %) | yes |

The model's THD is within 0.9 dB of the transistors', and the lp harmonic within 1.0 dB. Those differences are 9 to 11 % as amplitude ratios, so the table's uniform 5 % criterion marks them, though a distortion product is seldom asked to agree better than 1 dB. The thd_nodes deck also finds that the transistors' bp common mode lags -bp^2 by 3.5 degrees at 2 kHz, which supports the model's settled common mode (doc/model.md, section 1); its bp third harmonic is -67.55 dB, against -67.64 dB in the whole macro's thd bench. The plot_thd deck (section 7) measured the transistor THD at 200 mVpp at the centre of the other counts as well. It gave -68.3 dB at two units and 2 kHz and -69.0 dB at four units and 4 kHz, against -66.8 dB in the model at both, which is 1.5 and 2.2 dB high there.

## 6. Fourth-order channel

models/nelba_ch4.sv is the channel's model: two sections of the macro's model in cascade (nelba_section in models/nelba_bpf.sv), sharing one power domain and the logic's RTL (nelba_domain), with one fit for both and a noise seed each. `make records-channel` runs the channel's ac bench at tt on the extracted leaves (`signoff sim signoff/nelba_ch4.toml ch4_ac --corner tt`, with KLU, doc/channel.md) and then the model's response bench (benches/model_ch4_response_tb.sv, noise off, the model's default tt fit) in Verilator, and compares them. The table gives that run.

| Figure | Model | Transistors | Difference |
|---|---|---|---|
| f0 at one unit (Hz) | 940.5 | 937.0 | +0.38 % |
| -3 dB bandwidth at one unit (Hz) | 602.4 | 599.8 | +0.44 % |
| lower and upper band edges at one unit (Hz) | 688.4, 1291 | 685.9, 1286 | +0.37, +0.40 % |
| peak gain at one unit (dB) | -0.265 | -0.257 | -0.008 dB |
| f0 at four units (Hz) | 3737 | 3717 | +0.56 % |
| -3 dB bandwidth at four units (Hz) | 2389 | 2370 | +0.83 % |
| lower and upper band edges at four units (Hz) | 2741, 5130 | 2726, 5096 | +0.53, +0.67 % |
| peak gain at four units (dB) | -0.253 | -0.199 | -0.055 dB |

The model's f0 and bandwidth agree with the transistors within 1 % at tt, as one section's do. The model's default fit comes from the model bench on the bias block before it was changed for the channel, which was not run again. No other corner was compared.

## 7. Failures and model problems

### 7.1 Distortion at every corner

`make records-corners` runs the model bench and the thd bench at tt, slow and fast (`signoff sim signoff/nelba.toml model thd --corner tt,slow,fast --samples 0 -j 3 --out build/records/corners`) and then model_thd_tb with each corner's fit file. The table gives the one-unit point at 200 mVpp and 1 kHz from build/records/corners.txt.

| Corner | Model THD (dB) | Transistor THD (dB) | Difference (dB) | Model gain (dB) | Transistor gain (dB) | Model common mode at 2 kHz (mV) |
|---|---|---|---|---|---|---|
| tt | -66.76 | -67.52 | +0.76 | -0.268 | -0.265 | 3.83 |
| slow | -61.64 | -61.10 | -0.54 | -1.221 | -1.221 | 3.70 |
| fast | -54.53 | -53.94 | -0.59 | -1.143 | -1.165 | 1.87 |

The model follows the transistors' distortion within 0.8 dB and their gain at 1 kHz within 0.03 dB at every corner. At slow and fast, 1 kHz is off the corner's centre frequency (776 and 1191 Hz), so the input and damping transconductors no longer see the same voltage and the distortion rises; at fast the wells' input conductance (GI_1, 4.7 nS) lowers the gain by a further 0.5 dB.

The first form of the model, with one fitted odd transfer for all four transconductors and no common-mode or input-conductance terms, gave -89.9 dB at tt, 22 dB below the transistors, and lost the 0.5 dB at fast. doc/failures.md, entry 22, gives the runs that found the mechanism.

### 7.2 Noise densities at 10 Hz and 100 Hz differ by more than 5 %

The record's density is 7.2 % low at 10 Hz and 5.1 % high at 100 Hz, with standard errors of 7.5 % and 2.5 %. Over the whole low band the record scatters by up to three standard errors (31.6 Hz is 13 % low). The density from the model's own equations is within 2.8 % of the transistor at every frequency in the table, including 10 Hz (+2.4 %) and 100 Hz (+2.8 %), so the difference is the scatter of a 16 s record, not the model. The integrated noise, which the dynamic range uses, agrees within 0.6 %. The standard error falls as the square root of the record length, so a third of the 10 Hz error would need a record nine times as long (about 25 minutes).

### 7.3 Dynamic range stretch goal

The dynamic range is 57.6 dB in the model and 57.7 dB in the transistor run, so both miss the specification's 62 dB stretch goal while meeting the 55 dB limit.

## 8. Plots

The datasheet plots in doc/plots are generated by doc/plots/make_plots.tcl, which reads the model records in build/records and the transistor plot runs in build/plots/runs, writes the gnuplot scripts and data to build/plots, and runs gnuplot. `make plots` runs the steps of `make records`, then those of `make plot-runs`, then the script (about 28 minutes in all on this machine). The script alone redraws the plots from existing runs. The plot decks are configured in signoff/plots/nelba_plots.toml, which includes the sign-off configuration, and `make plot-runs` runs them at tt with these commands:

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
