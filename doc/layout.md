# Nelba transconductor layout

## 1. Design

The transconductor nelba_gm is drawn by layout/nelba_gm.py from the kit's PCells (pmos, nmos, nmosHV, ntap1 and ptap1 of the SG13_dev library). The script reads every device of the unit and the select inverters from spice/nelba_gm.spice, with its terminals, w, l and ng, so a change of size in the schematic reaches the layout when the script is run again (`make layout`, which writes build/layout/nelba_gm.gds). A device of ng fingers is drawn as ng single-finger PCells on the same nets, which LVS merges into one device.

One unit is drawn once, as the cell nelba_gm_unit, a vertical slice 43.1 um wide and 122.1 um high. Four slices stand side by side in the order 3 1 2 4. End dummies flank the matched rows, a ptap ring surrounds the substrate devices, and the three select inverters sit in their own small cell (nelba_gm_select) at the lower right. The picture doc/layout.png is written from the GDS by layout/plot.py (`make layout-plot`).

Wiring follows one regular scheme. Each row of devices has a channel above it, with one Metal3 track for every net that the row touches. Every source, drain, gate and tap rises on Metal2 to its track. A net that reaches several channels gets one Metal4 spine in the slice. The tracks of the nets shared by all units (inp, inn, outp, outn, senp, senn, vcm, vbp, vbn, vgb, cm, vdd and vss) run the full slice width, so the four slices join on them by abutment. The unit selects and the supplies of the inverters run on Metal5 buses below the ring.

## 2. Floorplan

The rows of a unit slice, from the bottom up, are as follows.

| Row | Devices | Body |
|---|---|---|
| 1 | XMlsp, XMlsn, XMdsw, XMlsw (thick oxide), ptap | substrate |
| 2 | XMsn1, XMsn2, XMap, XMar, XMbn, XMbr, ptap | substrate |
| 3 | XMlb, ptap | substrate |
| 4 | XMtab2, XMtbb2, ptap | substrate |
| 5 | XMtab, XMtbb, ptap | substrate |
| 6 | XMcnb, XMcpb, ptap | substrate |
| 7 to 9 | the three fingers of XMfpb and of XMfnb, crossed, ptap | substrate |
| 10 | XMtat, XMtbt, the eight short load fingers, XMtbt2, XMtat2, XMlt, ptap | substrate |
| ring | top bar of the ptap ring | substrate |
| 11 | XM2b, XM2t, ntap | inn well |
| 12 | XM1b, XM1t, ntap | inp well |
| 13 | ntap, XMts, four fingers of XMt, XMsp1, XMsp2, ntap, XMx, two fingers of XMxo, XMxu | vdd well |

## 3. Matching

The slice order 3 1 2 4 puts the centroid of units 1 and 2 together on that of units 3 and 4, which switch together. Units 1 and 2 alone sit half a slice either side of the centre.

Each side of the pair has its own well row, which holds the four units' composites (XM1b and XM1t, or XM2b and XM2t) in the same slice order. A dummy copy of the first device stands at the left end of each row and one of the last device at the right end, with gate, source, drain and well on the well's net, so LVS drops them. The two sides lie in different rows, so a vertical gradient between them is not cancelled.

The NMOS load composites of the two sides are interdigitated in every slice. The eight short top fingers (three of XMfpt and one of XMcpt, three of XMfnt and one of XMcnt) stand in the order p n n p p n n p. The eight long bottom fingers fill rows 6 to 9, two to a row, with the sides crossed, so that each side has one finger in every row and two in each column. Rows 6 to 10 carry a dummy at each end, tied to the ring.

## 4. Wells and ties

Each PMOS row lies in one NWell rectangle that spans all four slices and the end dummies. The vdd well has two ntaps in every slice, and each input well one ntap in every slice and one beside each end dummy. Wells on different nets are at least 3 um apart, and every ntap sits at the foot of its row, so the nBuLay that ntap1 draws keeps 3.2 um from any other nBuLay (NBL.c) and 2.2 um from any other well (NBL.d).

Every substrate row ends in a ptap in every slice, and a ring of ptap strips surrounds rows 1 to 10 and their dummies. The ring joins each slice's vss spine at its top and bottom bars. The kit's latch-up rules LU.a and LU.b pass on the drawn cell.

## 5. Ports

Every port is a label in the top cell on the pin text datatype of its metal, with the names of the schematic's `.subckt nelba_gm`.

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal3 (30/25) | stub on the well tap track, left edge |
| outp, outn, senp, senn, vcm, vbp, vbn, vgb | Metal3 (30/25) | stub on the first track of the net, left edge |
| vdd, vss | Metal3 (30/25) | stub on the first track of the net, left edge |
| u1, u2, u34 | Metal5 (67/25) | left end of the select bus |

## 6. Area

The cell measures 220.5 um by 130.9 um, or 28,864 um2. The four unit slices take 172.3 um of the width, and the end dummies, the ring and the select inverters the rest. Magic extracts 2,269 fF of wiring capacitance, of which outp carries 221 fF, outn 245 fF and the coupling between them 88 fF.

## 7. Verification

The figures below come from `signoff run signoff/nelba_gm.toml`, which ends SIGNOFF PASS. DRC ran the kit's KLayout deck in three single-thread passes with no violation (density and antenna rules are not run). LVS reports 162 devices and 15 ports matching, after the parallel fingers are merged and the shorted dummies dropped.

The gm bench (benches/gm.sp) biases the extracted transconductor from the bias block's schematic, turns on unit 1 alone, holds both outputs at vcm through ammeters and drives a 1 kHz AC input. The table gives the transconductance of one unit against the specification's window of 168 to 280 nS, with the schematic in the same bench for comparison.

| Corner | Extracted (nS) | Schematic (nS) |
|---|---|---|
| tt | 217.9 | 217.9 |
| slow | 199.1 | 199.1 |
| fast | 252.3 | 252.3 |

Without a 1 pS shunt on every node (rshunt in the configuration's simulator options), the extracted netlist found no operating point at the slow corner. At tt and fast the shunt leaves the figure unchanged to seven digits.

The planted fault tests/faults/layout_spine_via.patch leaves out the Via3 between a spine and the tracks of the full-width nets. LVS catches it (115 lv NMOS in the layout against 99 in the schematic, with outp, outn, vbn and vgb split).

## 8. Kit rules

The specification asks for LU.b and the wide-line spacing rules of Metal1 to Metal5 and TopMetal2 to be measured. The kit's deck runs all of them in the sign-off DRC. The front pass log (build/signoff/nelba_gm/drc/front.log) records `Executing rule LU.b`, and the metal pass log (build/signoff/nelba_gm/drc/back.log) records `Executing rule M1.e` to `Executing rule M5.e` and `Executing rule TM2.bR`, the TopMetal2 rule for lines wider than 5 um, with recommended rules on. All passed, so the project keeps no second check of them.

Note that the kit's LU.b flags an N+ Activ shape only when no part of it comes within 20 um of a ptap. A KLayout region sizing of the drawn GDS, run once and not kept in the project, found every point of N+ Activ within 20 um of a ptap and every point of P+ Activ in a well within 20 um of an ntap.

## 9. Filter on the drawn transconductor

With the drawn cell named in signoff/nelba.toml, the ac bench (benches/ac.sp) runs the filter core on four extracted transconductors, with the bias block still a schematic. The table gives the figures of `signoff sim signoff/nelba.toml ac --samples 0` at each corner, with the schematic run for comparison. The specification's window for f0 at one unit is 750 to 1250 Hz.

| Corner | f0, one unit, extracted (Hz) | f0, one unit, schematic (Hz) | f0, four units, extracted (Hz) | Q, one unit, extracted | Run time, extracted |
|---|---|---|---|---|---|
| tt | 931.2 | 942.7 | 3700.6 | 1.005 | 32 s |
| slow | 776.3 | 785.0 | 3088.7 | 1.001 | 34 s |
| fast | 1191.3 | 1207.7 | 4718.3 | 0.952 | 31 s |

The wiring capacitance lowers f0 by 1.1 to 1.4%. Note that the extracted devices carry pre_layout=0, and before the 1e12 ohm node shunt was set in the configuration's simulator options, the operating point at four units (tt) and at one unit (slow) was not found on the extracted netlist. The same netlists converged with pre_layout removed.
