# Nelba device figures and budgets

## 1. Device figures

The device bench drives one unit of nelba_gm with the real bias block at 100 mV peak differential on the wells, with the outputs swung as at bp. The figures below are from the first whole `signoff run` of the first-cut circuit, on the schematic. The clean-clone CI run of this release, on the drawn leaves, gave a third harmonic of 0.286, 0.305 and 0.296 % and source-drain voltages of 0.245, 0.209 and 0.275 V at tt, slow and fast.

| Figure | tt, 1.0 V, 27 C | slow, 0.9 V, 0 C | fast, 1.1 V, 70 C |
|---|---|---|---|
| pair half current (nA) | 96.2 | 85.8 | 112.2 |
| gmb/ID (S/A) | 4.44 | 4.53 | 4.37 |
| slope factor n | 1.23 | 1.22 | 1.26 |
| forward body bias (V) | 0.298 | 0.268 | 0.327 |
| tail source-drain voltage (V) | 0.203 | 0.182 | 0.223 |
| third harmonic of one unit (%) | 0.286 | 0.307 | 0.297 |
| Gm of one unit (nS) | 215 | 197 | 246 |
| pair source-drain voltage at peak swing (V) | 0.245 | 0.210 | 0.275 |

The measured slope factor is 1.22 to 1.26, not the 1.14 that the kit's body-effect coefficient suggested, because the pair runs in moderate inversion at 0.27 to 0.33 V of forward bias. The pair was moved into moderate inversion (W/L of 0.5) because a weak-inversion pair gave 0.92 % third harmonic.

## 2. Redone budgets

The budgets below follow from the device figures. Each names the run that gave it.

| Item | Plan | Now | Source |
|---|---|---|---|
| tail current a unit | 212 nA | 200 nA (4 p-fingers of ibias/2) | design |
| Gm a unit at 27 C | 251 nS | 215 nS | device bench, tt |
| CF a integrator | 40 pF | 35.4 pF (2 x 4 x 4.42 pF cap_cmim, 35.40 pF extracted with its wiring) | centred so that slow and fast mismatch samples both fit 750 to 1250 Hz with 3 % to spare (doc/mismatch.md) |
| f0 at one unit | 1000 Hz | 938 Hz at tt, 785 to 1194 Hz over corners, 774 to 1212 Hz with 20 mismatch samples at slow and fast, drawn leaves | ac bench, all corners, clean-clone CI run of this release |
| third harmonic in the loop | -45 dB | -68.3 dB at tt, -54.0 dB at fast, -61.8 dB worst of six mismatch samples | thd bench, clean-clone CI run of this release |
| dynamic range | 63 dB | 57.7 dB at tt, 57.7 at slow, 58.1 at fast | noise bench, clean-clone CI run of this release |
| active power at four units | 4.0 uW | 4.57 uW | power bench, tt, clean-clone CI run of this release |
| power-down current | 14 nA | 8.2 nA at fast | pd bench, fast, clean-clone CI run of this release |
| wake-up | 141 us | 7 to 38 us over corners, reset delay 7.7 to 16.5 us | wake bench, clean-clone CI run of this release |

The power at four units comes from 16 tails at 200 nA (3.2 uA), 16 DDA slices at about 50 nA (0.8 uA), the bias block (0.65 uA) and the 100 nA reference. Noise is set by flicker noise, which bulk drive refers to the input multiplied by (gm/gmb) squared, about 19. The output spectrum is 7.6 uV/sqrt(Hz) at 10 Hz and 2.1 uV/sqrt(Hz) at 1 kHz at tt, so the dynamic range holds the 55 dB row with 2.7 dB of margin and misses the 62 dB stretch goal.

In power-down the macro draws 8.2 nA at fast (ff, 1.1 V, 70 C): 5.0 nA in the filter core, 1.2 nA in the bias block, 0.12 nA in the switched logic and the rest in the power switch, mostly gate current into the core's thin-oxide hold switches. The logic sits on a supply that a thick-oxide header removes in power-down, and the select inverters of the transconductors have thick-oxide NMOS.
