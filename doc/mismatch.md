# Nelba centre frequency over mismatch

There is no trim, so f0 at one unit must stay in its 750 to 1250 Hz window over the corners and the devices' mismatch together. The sign-off holds it with 20 fixed-seed mismatch samples of the ac bench at tt (row f0_1u_mismatch) and at slow and fast (row f0_1u_mismatch_corners). This note records where the spread comes from and what was changed for it.

## 1. Method

The f0_groups bench (scripts/f0_groups.tcl with the deck benches/f0_groups.sp) runs the filter core and the bias block at one unit and prints f0 where the phase of bp crosses zero. For each mismatch sample it runs the deck once a device group. In each run every device outside the group gets mm_ok=0, the kit's switch that removes a device's mismatch, and the group's devices keep their mismatch, so the spread of that run's f0 over the samples is the group's share. The group all mismatches every device of the macro at once. The groups are:

| Group | Devices |
|---|---|
| bias_diode | the ibias diode's n-fingers, tops and bottoms |
| diode_top, diode_bottom | the same, split into the short tops and the long bottoms |
| bias_mirror | the n-fingers that feed the vbp diode |
| bias_pdiode | the vbp diode's p-fingers |
| bias_replica | the replica pair half, its current source and the replica OTA |
| bias_divider | the ten rhigh units of the vcm divider |
| gm_tail | the tail of every transconductor |
| gm_pair | the bulk-driven input pair halves |
| gm_load | the NMOS loads |
| gm_dda | the DDA slices of the common-mode feedback |
| gm_switch | the unit and power-down switches |
| bench_ref | the benches' reference mirror (section 2) |

The run is a make target outside the sign-off, `make f0-variance`, which calls `signoff sim signoff/variance/nelba_variance.toml f0_groups --corner tt,slow,fast --schematic --samples 20` and writes build/f0_variance (about 15 minutes on eight cores). It uses the schematic of every block, so that it measures the devices and not the wiring. The configuration's row f0_sigma_all holds sigma/mean of the group all at 1 % over the 20 samples. A run of one group draws its own numbers, so each group's figure is a sample of its own, and the shares of independent groups add in quadrature to that of all within the sampling error of 20 samples (about 16 % of a sigma). Setting F0_GROUPS to a list of group names runs those groups alone. The rewriting of the netlists is in scripts/f0_groups_lib.tcl, with its known-answer test tests/measure/f0_groups_test.tcl.

## 2. The benches' reference

The specification has the bench supply the PTAT reference current. The benches (benches/bench.inc) take it from an ideal source through a PMOS mirror (XPr1, XPr2), which stands for the chip's own reference and its line. That mirror is the bench's and not the macro's, and f0 moves with the current that it delivers, by about 0.7 % for each 1 % (a sweep from 80 to 120 nA in the typical curves' record, section 3). In the released benches it carried the kit's mismatch, which added 0.89 % to sigma(f0) at slow. The benches now give its two devices mm_ok=0, so the mismatch rows measure the macro alone, and the datasheet states how f0 follows ibias: a chip whose reference is 1 % off moves f0 by about 0.7 %, on top of the figures below. The pair's moderate inversion, where gm/ID falls as the current rises, would give a power under one; that cause was not separated by a run.

## 3. Before the change

The record below ran the f0_groups bench on the netlists of the first release, in a separate checkout of it with only the bench, its scripts and its configuration added, at slow: `signoff sim signoff/variance/nelba_variance.toml f0_groups --corner slow --schematic --samples 20`. Two samples stopped at a group whose operating point ngspice did not find (sample 10 at bias_diode and sample 13 at bias_pdiode), and a failed sample runs none of its later groups, so the groups carry 18 to 20 samples. The group all leaves the benches' reference exact here, as the first release's benches did not; its share is the group bench_ref.

| Group | sigma(f0)/f0 at slow | samples |
|---|---|---|
| all (the macro's devices) | 2.45 % | 20 |
| bias_diode | 1.34 % | 19 |
| diode_top | 0.04 % | 19 |
| diode_bottom | 1.52 % | 19 |
| bias_mirror | 1.09 % | 19 |
| bias_pdiode | 1.38 % | 18 |
| gm_tail | 0.60 % | 18 |
| bias_replica | 0.21 % | 18 |
| gm_dda | 0.13 % | 18 |
| gm_load | 0.07 % | 18 |
| bias_divider | 0.05 % | 18 |
| gm_pair, gm_switch | 0.02 % | 18 |
| bench_ref | 0.81 % | 18 |

The macro's groups add in quadrature to 2.31 %, against 2.45 % for all. The shared bias path (the diode, the mirror that feeds the vbp diode, and that diode) set almost all of it. Each of those lines is one set of four or two fingers that every transconductor copies, so its error moves all four transconductors together. Inside the diode, the long bottom fingers (0.3 um by 16 um) set all of it and the short tops nothing, as expected of a composite whose bottom sets the current. This record was run again for this note; the first record, which led to the change and whose logs are not kept, gave the same ranking (design failures note, entry 23).

## 4. The change

Failure note 23 records the attempt. Every finger keeps the core's geometry, since section 9.2 of the plan asks for it and larger fingers in the core cost the common-mode margin before (failure note 11). The bottoms of the diode's and the mirror's n-fingers and each p-finger of the vbp diode became arrays of sixteen of the core's units, four strings of four in series (nelba_nbottom, nelba_parray in spice/nelba_bias.spice). An array's W/L is one unit's, so it carries the same current at the same gate voltage as one finger, with sixteen times the area and a quarter of the mismatch in sigma. The tails, now the largest share, stay as they are: each transconductor has its own, so they average over four at four units, and enlarging them would grow the drawn core.

## 5. After the change

The table gives `make f0-variance` on this release, the schematic of every block, 20 samples a corner. The group all was run again alone (`F0_GROUPS=all`, same command) after the fix of design failures note, entry 27; in the first run it carried the benches' reference as well and read 1.23, 1.36 and 1.08 %. Sample 7 at slow stopped at that first group all, so the other groups at slow have 19 samples.

| Group | tt | slow | fast |
|---|---|---|---|
| all (the macro's devices) | 0.75 % | 0.83 % | 0.74 % |
| bias_diode | 0.30 % | 0.36 % | 0.24 % |
| diode_top | 0.04 % | 0.04 % | 0.03 % |
| diode_bottom | 0.36 % | 0.42 % | 0.29 % |
| bias_mirror | 0.23 % | 0.29 % | 0.17 % |
| bias_pdiode | 0.24 % | 0.26 % | 0.18 % |
| bias_replica | 0.24 % | 0.21 % | 0.29 % |
| bias_divider | 0.06 % | 0.05 % | 0.08 % |
| gm_tail | 0.52 % | 0.58 % | 0.44 % |
| gm_pair | 0.02 % | 0.02 % | 0.02 % |
| gm_load | 0.08 % | 0.07 % | 0.09 % |
| gm_dda | 0.17 % | 0.15 % | 0.19 % |
| gm_switch | 0.01 % | 0.02 % | 0.01 % |
| bench_ref, not in the benches | 0.84 % | 0.93 % | 0.72 % |
| macro's groups in quadrature | 0.76 % | 0.83 % | 0.67 % |

The arrays cut the diode's, the mirror's and the vbp diode's shares by about four, as a sixteen-fold area should. The tails, one set a transconductor, are now the largest share, and the macro's sigma is 0.74 to 0.83 % at the three corners, under the 1 % that the row f0_sigma_all allows, which all three corners meet.

## 6. The sign-off rows

The rows f0_1u_mismatch and f0_1u_mismatch_corners run the ac bench on the extracted transconductors, bias block and capacitors, 20 fixed-seed samples a corner (`signoff run signoff/nelba.toml`). The table gives their figures from the clean-clone CI run of this release; the sigma is that of the 20 values of the run's values.csv.

| Corner | f0, nominal (Hz) | 20 samples (Hz) | sigma(f0)/f0 | nearest edge of the window |
|---|---|---|---|---|
| tt | 937.6 | 924.9 to 951.1 | 0.82 % | 23.3 % above 750 Hz |
| slow | 784.8 | 773.9 to 795.9 | 0.87 % | 3.2 % above 750 Hz |
| fast | 1193.6 | 1175.7 to 1211.7 | 0.82 % | 3.1 % below 1250 Hz |

Every sample is more than 2 % inside the window, and sigma is under 1 % at every corner. The same ac bench with every block as its schematic (`signoff sim signoff/nelba.toml ac --corner tt --samples 20 --schematic`) gave 938.9 to 970.4 Hz and a sigma of 0.75 % at tt, as the group all of section 5 did. With the bias block as its schematic and the transconductor and capacitor drawn, the same bench had given 0.61 to 0.67 % (design failures note, entry 23). They differ by up to about two standard errors of a sigma from 20 samples (about 16 % each), so 0.75 to 0.87 % is taken as the design's figure.
