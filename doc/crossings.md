# Nelba crossings

## 1. Runs

The sign-off corners pair the slow process with low supply, cold and the high passives, and the fast process with high supply, hot and the low passives. Other combinations within the specification's ranges can be worse for some figures, so the shortest bench of each block was run once, outside the sign-off, at the three crossings that the ranges allow. The table below gives them.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| hot_slow | ss | 0.9 V | 70 C | bcs |
| cold_fast | ff | 1.1 V | 0 C | wcs |
| hot_fast_low | ff | 0.9 V | 70 C | bcs |

The corners are defined in signoff/crossings/nelba_crossings.toml, which includes the sign-off configuration, and `make crossings` runs the benches ac, cmfb, device, thd, wake, step and pd there. The whole target took 21 minutes on eight cores on the release that drew the leaves. Every figure below comes from that run, with the transconductor, bias block, power switch and capacitors simulated from their extracted layouts and the logic from its synthesised netlist; the target has not been run again since the benches took the logic's routed block. The bias bench is not in the set, because the wake bench covers the bias block's settling in the macro.

## 2. Figures

The table gives each row's figure at the crossings with the limit that the row applies at the corners. Every figure is within its limit, so no crossing is kept as a row.

| Figure | Limit | hot_slow | cold_fast | hot_fast_low |
|---|---|---|---|---|
| f0 at one unit (Hz) | 750 to 1250 | 1028 | 874 | 1108 |
| f0 ratio, four to one unit | 3.4 to 4.6 | 3.989 | 3.968 | 3.975 |
| Q at one unit | 0.9 to 1.1 | 0.983 | 1.006 | 0.964 |
| peak gain at one unit (dB) | -1 to 1 | -0.35 | -0.12 | -0.54 |
| CMFB phase margin at 1, 2 and 4 units (deg) | at least 55 | 72.8, 69.6, 62.0 | 72.6, 70.4, 62.9 | 73.1, 69.8, 62.0 |
| third harmonic of one unit (%) | at most 0.6 | 0.255 | 0.344 | 0.265 |
| pair source-drain voltage at peak swing (V) | at least 0.18 | 0.211 | 0.277 | 0.214 |
| Gm of one unit (nS) | | 213 | 220 | 230 |
| off-unit channel current against an on unit (ppm) | | 52 | 19 | 639 |
| THD, 1 kHz, 200 mVpp (dB) | at most -40 | -65.0 | -63.6 | -60.4 |
| gain at 1 kHz (dB) | -2 to 1 | -0.42 | -0.47 | -0.77 |
| wake-up at one and four units (us) | at most 200 | 32.6, 31.0 | 25.9, 19.9 | 8.3, 14.2 |
| reset delay D (us) | | 14.2 | 7.3 | 10.1 |
| unit steps 1 to 4, 4 to 1, 2 to 4, settling (us) | at most 200 | 15.2, 4.4, 9.5 | 13.4, 3.9, 4.6 | 5.8, 4.9, 4.2 |
| largest output common-mode excursion in the steps (mV) | | 73 | 66 | 109 |
| power-down current (nA) | at most 20 | 0.96 | 2.93 | 5.86 |
| logic share of the power-down current (nA) | at most 6 | 0.016 | 0.015 | 0.109 |
| input well margin in power-down (mV) | | 342 | 359 | 373 |

f0 at one unit spans 874 to 1108 Hz at the crossings, inside the 785 to 1194 Hz of the corners, so for this design the corners, not the crossings, are the f0 extremes, as the header of signoff/crossings/nelba_crossings.toml says. The off-unit channel current is largest at ff, 0.9 V and 70 C, where the pair's source sits lowest above its well, and it stays 0.06 % of an on unit's. The first release's run, with the bias block, power switch and capacitors as schematics, gave f0 of 1022, 868 and 1106 Hz and wake-ups of 25.0 to 29.3, 12.5 to 17.1 and 10.0 to 16.3 us; the drawn leaves move f0 by under 0.6 % and lengthen the wake-up at the cold and the hot-slow crossings. The operating points of the AC benches converged by gmin stepping at every crossing, with no transient operating point.

## 3. Three units

The three-unit code was run at the crossings on its own, with the routed logic block and the bias block as drawn in the release that added the code: `signoff sim signoff/crossings/nelba_crossings.toml ac` and `signoff sim signoff/crossings/nelba_crossings.toml cmfb --at units=3`, both with `--samples 0` at the three crossings. The table gives the figures with the limits of the project's three-unit rows.

| Figure | Limit | hot_slow | cold_fast | hot_fast_low |
|---|---|---|---|---|
| f0 at three units (Hz) | | 3078.9 | 2608.1 | 3311.7 |
| f0 ratio, three to one unit | 2.55 to 3.45 | 2.997 | 2.984 | 2.989 |
| Q at three units | 0.9 to 1.1 | 0.990 | 1.008 | 0.988 |
| peak gain at three units (dB) | -1 to 1 | -0.28 | -0.10 | -0.32 |
| CMFB phase margin at three units (deg) | at least 55 | 65.5 | 66.6 | 65.8 |

The one- and four-unit figures of the same ac run were within 0.2 % of section 2's (f0 874.0 to 1107.9 Hz, ratio 3.968 to 3.989). The other benches of section 2 were not run again.

