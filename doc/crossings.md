# Nelba crossings

## 1. Runs

The sign-off corners pair the slow process with low supply, cold and the high passives, and the fast process with high supply, hot and the low passives. Other combinations within the specification's ranges can be worse for some figures, so the shortest bench of each block was run once, outside the sign-off, at the three crossings that the ranges allow. The table below gives them.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| hot_slow | ss | 0.9 V | 70 C | bcs |
| cold_fast | ff | 1.1 V | 0 C | wcs |
| hot_fast_low | ff | 0.9 V | 70 C | bcs |

The corners are defined in signoff/crossings/nelba_crossings.toml, which includes the sign-off configuration, and `make crossings` runs the benches ac, cmfb, device, thd, wake, step and pd there. The first six took 14 minutes on eight cores, and step, run separately with the same command's options (`signoff sim signoff/crossings/nelba_crossings.toml step --samples 0 --corner hot_slow,cold_fast,hot_fast_low`), 5 minutes. Every figure below comes from that run, with the transconductor simulated from its extracted layout and the bias block, power switch and logic from their schematics. The bias bench is not in the set, because the wake bench covers the bias block's settling in the macro.

## 2. Figures

The table gives each row's figure at the crossings with the limit that the row applies at the corners. Every figure is within its limit, so no crossing is kept as a row.

| Figure | Limit | hot_slow | cold_fast | hot_fast_low |
|---|---|---|---|---|
| f0 at one unit (Hz) | 750 to 1250 | 1022 | 868 | 1106 |
| f0 ratio, four to one unit | 3.4 to 4.6 | 3.989 | 3.968 | 3.975 |
| Q at one unit | 0.9 to 1.1 | 0.983 | 1.006 | 0.964 |
| peak gain at one unit (dB) | -1 to 1 | -0.35 | -0.12 | -0.53 |
| CMFB phase margin at 1, 2 and 4 units (deg) | at least 55 | 72.3, 68.6, 60.8 | 71.8, 69.1, 61.3 | 72.6, 69.3, 61.4 |
| third harmonic of one unit (%) | at most 0.6 | 0.254 | 0.343 | 0.264 |
| pair source-drain voltage at peak swing (V) | at least 0.18 | 0.211 | 0.276 | 0.214 |
| Gm of one unit (nS) | | 214 | 220 | 231 |
| off-unit channel current against an on unit (ppm) | | 51 | 19 | 633 |
| THD, 1 kHz, 200 mVpp (dB) | at most -40 | -65.3 | -63.0 | -60.4 |
| gain at 1 kHz (dB) | -2 to 1 | -0.41 | -0.52 | -0.75 |
| wake-up at one and four units (us) | at most 200 | 25.0, 29.3 | 17.1, 12.5 | 10.0, 16.3 |
| reset delay D (us) | | 16.4 | 8.3 | 11.6 |
| unit steps 1 to 4, 4 to 1, 2 to 4, settling (us) | at most 200 | 12.2, 3.4, 8.5 | 11.5, 2.9, 4.7 | 6.5, 4.1, 4.5 |
| largest output common-mode excursion in the steps (mV) | | 43 | 55 | 106 |
| power-down current (nA) | at most 20 | 0.90 | 2.87 | 5.82 |
| logic share of the power-down current (nA) | at most 6 | 0.016 | 0.017 | 0.110 |
| input well margin in power-down (mV) | | 343 | 359 | 373 |

f0 at one unit spans 868 to 1106 Hz at the crossings, inside the 776 to 1191 Hz of the corners, so for this design the corners, not the crossings, are the f0 extremes. The off-unit channel current is largest at ff, 0.9 V and 70 C, where the pair's source sits lowest above its well, and it stays 0.06 % of an on unit's. The operating points of the AC benches converged by gmin stepping at every crossing, with no transient operating point.
