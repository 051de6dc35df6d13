# Nelba layout

The macro nelba_top is drawn whole. Four of its leaves are drawn by KLayout scripts from the kit's PCells: the transconductor nelba_gm, the bias block nelba_bias, the power switch nelba_pwr and the integrating capacitor nelba_cint. The logic nelba_ctrl is the routed block of its OpenROAD flow (doc/flow.md). `make layout` writes build/layout/NAME.gds for each, and layout/nelba_top.py places them into the macro (section 8). Every script reads its devices from the block's SPICE file, and every block has its own sign-off configuration (signoff/NAME.toml) with the kit's DRC deck, an LVS match by netgen, a Magic extraction (capacitance only) and one row on the extracted block alone.

Unless a figure names another run, the figures below come from the clean-clone CI run of this release (`.ci/run`, whose `make test` runs every configuration), and the comparisons with the schematic from `signoff sim signoff/NAME.toml BENCH --corner tt,slow,fast --samples 0`, run once as drawn and once with --schematic. Corners are tt (1.0 V, 27 C), slow (ss, 0.9 V, 0 C, wcs passives) and fast (ff, 1.1 V, 70 C, bcs passives).

## 1. Common scheme

The transistor blocks share one way of drawing, in layout/rows.py: a device of ng fingers becomes ng single-finger PCells on the same nets, which LVS merges into one device; devices stand in rows with a tap at the ends; each row has a channel above it, with one Metal3 track for every net that the row touches; every source, drain, gate and tap rises on Metal2 to its track; and a net that reaches several channels gets one Metal4 spine. Wells on different nets are at least 3 um apart, and every ntap sits at the foot of its row, so the nBuLay that ntap1 draws keeps 3.2 um from any other nBuLay (NBL.c) and 2.2 um from any other well (NBL.d). There is no general router: each script places its rows and the few wires that the scheme does not give.

## 2. Transconductor

### 2.1 Design

The transconductor nelba_gm is drawn by layout/nelba_gm.py from the kit's PCells (pmos, nmos, nmosHV, ntap1 and ptap1 of the SG13_dev library). The script reads every device of the unit and the select inverters from spice/nelba_gm.spice, with its terminals, w, l and ng, so a change of size in the schematic reaches the layout when the script is run again (`make layout`, which writes build/layout/nelba_gm.gds). A device of ng fingers is drawn as ng single-finger PCells on the same nets, which LVS merges into one device.

One unit is drawn once, as the cell nelba_gm_unit, a vertical slice 43.1 um wide and 122.1 um high. Four slices stand side by side in the order 3 1 2 4. End dummies flank the matched rows, a ptap ring surrounds the substrate devices, and the three select inverters sit in their own small cell (nelba_gm_select) at the lower right. The picture doc/layout.png is written from the GDS by layout/plot.py (`make layout-plot`).

Wiring follows the common scheme, with one Metal4 spine a net in each slice. The tracks of the nets shared by all units (inp, inn, outp, outn, senp, senn, vcm, vbp, vbn, vgb, cm, vdd and vss) run the full slice width, so the four slices join on them by abutment. The unit selects and the supplies of the inverters run on Metal5 buses below the ring.

### 2.2 Floorplan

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

### 2.3 Matching

The slice order 3 1 2 4 puts the centroid of units 1 and 2 together on that of units 3 and 4, which switch together. Units 1 and 2 alone sit half a slice either side of the centre.

Each side of the pair has its own well row, which holds the four units' composites (XM1b and XM1t, or XM2b and XM2t) in the same slice order. A dummy copy of the first device stands at the left end of each row and one of the last device at the right end, with gate, source, drain and well on the well's net, so LVS drops them. The two sides lie in different rows, so a vertical gradient between them is not cancelled.

The NMOS load composites of the two sides are interdigitated in every slice. The eight short top fingers (three of XMfpt and one of XMcpt, three of XMfnt and one of XMcnt) stand in the order p n n p p n n p. The eight long bottom fingers fill rows 6 to 9, two to a row, with the sides crossed, so that each side has one finger in every row and two in each column. Rows 6 to 10 carry a dummy at each end, tied to the ring.

### 2.4 Wells and ties

Each PMOS row lies in one NWell rectangle that spans all four slices and the end dummies. The vdd well has two ntaps in every slice, and each input well one ntap in every slice and one beside each end dummy.

Every substrate row ends in a ptap in every slice. Rows 1 to 5 have no end dummies, so each of them also starts with a ptap left of the first slice, joined to the ring on Metal1, which keeps every point of the first slice's long devices (16.7 um in rows 3 to 5) within 20 um of a tie. In rows 6 to 10 the dummies' ptaps stand there. A ring of ptap strips surrounds rows 1 to 10 and their dummies, and joins each slice's vss spine at its top and bottom bars. The kit's latch-up rules LU.a and LU.b pass on the drawn cell, and so does the project's own LU.b script of section 6.

### 2.5 Ports

Every port is a label in the top cell on the pin text datatype of its metal, with the names of the schematic's `.subckt nelba_gm`.

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal3 (30/25) | stub on the well tap track, left edge |
| outp, outn, senp, senn, vcm, vbp, vbn, vgb | Metal3 (30/25) | stub on the first track of the net, left edge |
| vdd, vss | Metal3 (30/25) | stub on the first track of the net, left edge |
| u1, u2, u34 | Metal5 (67/25) | left end of the select bus |

### 2.6 Area

The cell measures 221.3 um by 130.9 um, or 28,962 um2. The four unit slices take 172.3 um of the width, and the end dummies, the ring and the select inverters the rest. Magic extracts 2,269 fF of wiring capacitance.

### 2.7 Verification

`signoff run signoff/nelba_gm.toml` ends SIGNOFF PASS. DRC ran the kit's KLayout deck in three single-thread passes with no violation (density and antenna rules are not run). LVS reports 162 devices and 15 ports matching, after the parallel fingers are merged and the shorted dummies dropped.

The gm bench (benches/gm.sp) biases the transconductor from the bias block's schematic, turns on unit 1 alone, holds both outputs at vcm through ammeters and drives a 1 kHz AC input. The table gives the transconductance of one unit against the specification's window of 168 to 280 nS.

| Corner | Extracted (nS) | Schematic (nS) |
|---|---|---|
| tt | 217.71 | 217.71 |
| slow | 199.88 | 199.88 |
| fast | 250.62 | 250.64 |

The first release gave 217.9, 199.1 and 252.3 nS with its bias block; the bench now biases from this release's bias block (section 3).

Without a 1 pS shunt on every node (rshunt in the configuration's simulator options), the extracted netlist found no operating point at the slow corner. At tt and fast the shunt leaves the figure unchanged to seven digits.

The planted fault tests/faults/layout_spine_via.patch leaves out the Via3 between a spine and the tracks of the full-width nets. LVS catches it (115 lv NMOS in the layout against 99 in the schematic, with outp, outn, vbn and vgb split).

## 3. Bias block

### 3.1 Design and floorplan

layout/nelba_bias.py draws nelba_bias (spice/nelba_bias.spice) in 25 rows of the common scheme, with its rhigh units in one row to their lower right (doc/layout_bias.png, `make layout-plot`). From the bottom up:

| Rows | Devices | Body |
|---|---|---|
| 1 to 8 | the bottom arrays (nelba_nbottom) of the ibias diode's and the mirror's n-fingers, first half, strings of the two lines alternating | substrate |
| 9 | the replica OTA's tail bottoms and the other bottoms of the core's geometry (its NMOS mirror and output sink) | substrate |
| 10 to 17 | the second half of the bottom arrays | substrate |
| 18 | the tops of every n-finger, those of the ibias diode, the vbp mirror and the OTA's tail interleaved, then the OTA's other tops | substrate |
| 19 | the power-down and helper devices and the replica OTA's input pair, A B B A | substrate |
| 20, 21 | the vbp diode's arrays (nelba_parray) interleaved with the two p-fingers of the replica branch that it feeds | vdd well |
| 22 | the other PMOS of the vdd well: switches, the OTA's load and output devices | vdd well |
| 23 to 25 | the ibias series switch, the vbp power-down switch and the replica pair half, each in its own well | ibias, vbp, vcm wells |
| bank | the 2 Mohm string of the vbn line and the ten divider units, a shorted dummy at each end of the divider | substrate |

A row is split where it would pass 170 um, and every run of devices between ties is at most 36 um, so every point of Activ is within 20 um of a tie (LU.a, LU.b). The nets that the divider shares with the rows drop to Metal3 buses below the block, which meet the Metal4 spines.

### 3.2 Matching

The matching follows section 9.2 of the plan. Every n-finger and p-finger of the diodes and mirrors has exactly the transconductor's geometry (8 um by 0.5 um tops over 0.3 um by 16 um bottoms on the n side, 1 um by 4 um on the p side) and is placed by the same PCell in the same orientation. Each diode's fingers are interleaved with the fingers that they feed: the tops of the ibias diode, of the vbp mirror and of the OTA's tail alternate in row 18, the diode's and the mirror's bottom arrays alternate string by string in rows 1 to 17, and the vbp diode's arrays alternate with the replica branch's p-fingers in rows 20 and 21. The divider's ten units stand in one row in chain order, with a shorted dummy unit at each end, so the vcm and vref ratios are set by neighbours. The replica OTA's input pair is drawn as two half-width fingers a side in the order A B B A, common-centroid in the row.

### 3.3 Area and verification

The cell measures 207.6 um by 159.8 um, or 33,190 um2, with 1,793 fF of wiring capacitance from Magic. `signoff run signoff/nelba_bias.toml` ends SIGNOFF PASS: the kit's DRC deck finds no violation, and netgen matches 216 devices and 10 ports.

The configuration's row is vcm's error from half the supply, run by benches/bias_block.sp on the block alone with the four transconductors' line loads (their schematic, as the configuration lists the bias block alone), every unit on. The same bench gives the replica loop's margin and vcm's source resistance and noise. The table compares the extracted block with its schematic in that bench.

| Figure | Limit | tt extracted | tt schematic | slow extracted | slow schematic | fast extracted | fast schematic |
|---|---|---|---|---|---|---|---|
| vcm error (mV) | -5 to 5 | -0.461 | -0.460 | -0.400 | -0.399 | -0.143 | -0.142 |
| replica loop phase margin (deg) | | 88.2 | 95.0 | 86.7 | 95.1 | 89.7 | 94.2 |
| replica loop crossover (kHz) | | 112.8 | 117.7 | 112.6 | 114.6 | 96.5 | 99.4 |
| vcm source resistance at 10 Hz (Mohm) | | 2.501 | 2.501 | 3.325 | 3.325 | 1.689 | 1.689 |
| vcm noise, 10 Hz to 20 kHz (uV rms) | | 28.76 | 28.77 | 31.57 | 31.59 | 25.38 | 25.39 |
| noise against 4kT Re(Z) of that resistance | | 1.004 | 1.003 | 1.004 | 1.003 | 1.006 | 1.006 |

The extracted rhigh units give the schematic's resistance to four digits, and their noise is that of a passive network of vcm's source impedance within 0.6 %, so the drawn resistors carry their thermal noise into the benches. The wiring on the replica loop's nodes costs 4 to 8 degrees of margin, which stays above the specification's 55 degrees. The bench's figures have known-answer tests (tests/measure/bias_block_test.tcl), including a noiseless resistor, whose ratio reads 0.

## 4. Power switch

### 4.1 Design and floorplan

layout/nelba_pwr.py draws nelba_pwr (spice/nelba_pwr.spice) in 11 rows of the common scheme, with both cap_cmim stacked over the lower right (doc/layout_pwr.png). From the bottom up: the thick-oxide NMOS in two rows, the thick-oxide PMOS in two rows in the vdd well, the threshold chain's NMOS and PMOS facing each other across one channel, then the four 40 um thin-oxide channels that charge the reset ramp, one a row in the vddl well, with an ntap strip across the middle. Every row holds a tie at most six devices apart. The thick-oxide PMOS at 0.4 um is too narrow for three Metal2 risers, so a GatPoly bar carries its gate over the source to a contact beside it. The two MIMs, vddl's 1 pF and the ramp's 0.5 pF, share one Metal5 bottom plate on vss, and each top plate rises through TopVia1 to a TopMetal1 drop from a Metal5 strap above the stack. The threshold chain's rows sit at the left, clear of the plate.

### 4.2 Area and verification

The cell measures 41.9 um by 68.8 um, or 2,882 um2, with 321 fF of wiring capacitance from Magic. `signoff run signoff/nelba_pwr.toml` ends SIGNOFF PASS: the kit's DRC deck finds no violation, and netgen matches 48 devices and 16 ports.

The configuration's row is the reset delay D from en to rst_n at every corner, run by benches/pwr.sp on the block alone with the logic's input load, against the 20 us budget of the plan.

| Figure | Limit | tt extracted | tt schematic | slow extracted | slow schematic | fast extracted | fast schematic |
|---|---|---|---|---|---|---|---|
| reset delay D (us) | at most 20 | 9.58 | 8.82 | 16.48 | 14.72 | 7.68 | 7.20 |
| en to vddl (ns) | | 35.8 | 31.5 | 94.4 | 81.8 | 21.5 | 19.1 |
| en to pd (ns) | | 8.9 | 7.9 | 20.9 | 17.9 | 6.1 | 5.5 |

The wiring lengthens D by 7 to 12 %: the reset ramp crosses the first inverter of the threshold chain on a few nA, and every fF on its output adds about 0.3 us at slow. The first drawing passed the budget; design failures note, entry 25, records it and the smaller ramp capacitor that fixed it.

## 5. Integrating capacitor

### 5.1 Design and floorplan

The integrating capacitor is now a leaf of its own, nelba_cint (spice/nelba_cint.spice): eight cap_cmim units of 54.2 um a side, four with the top plate on p and four on n, so that each port carries half of the bottom plate's parasitic. The core instantiates it twice, across bp and across lp. layout/nelba_cint.py draws the eight units in two rows of four, the halves alternating in a checkerboard, so that the two halves share one centroid (doc/layout_cint.png). Straps across the row gap join each column's lower and upper units, and TopMetal1 buses below and above the array carry p and n; the array mirrored about the middle of the row gap swaps the halves, so p and n meet the same plates, straps and bus taps. A ptap ring on vss surrounds the array.

### 5.2 Area and verification

The cell measures 238.1 um by 146.5 um, or 34,866 um2, with 365 fF of wiring capacitance from Magic. `signoff run signoff/nelba_cint.toml` ends SIGNOFF PASS: the kit's DRC deck finds no violation, and netgen matches 8 devices and 3 ports.

The configuration's row is the mismatch of the two plates' capacitance to vss, from the extracted netlist, run by benches/cint.sp, which also gives the differential capacitance.

| Figure | Limit | tt extracted | tt schematic | slow extracted | slow schematic | fast extracted | fast schematic |
|---|---|---|---|---|---|---|---|
| differential capacitance (pF) | | 35.398 | 35.321 | 38.919 | 38.843 | 31.878 | 31.801 |
| p to vss (fF) | | 144.0 | 0 | 144.0 | 0 | 144.0 | 0 |
| n to vss (fF) | | 144.0 | 0 | 144.0 | 0 | 144.0 | 0 |
| plate mismatch (%) | at most 2 | 0 | | 0 | | 0 | |

The wiring adds 77 fF, 0.2 %, to the differential capacitance. The schematic has no plate capacitance to vss, since the kit's cap_cmim model carries none, so its run gives no mismatch figure. The two plates' 144.0 fF agree to the last digit of the extraction, as the mirrored drawing gives each the same shapes; the row thus catches a drawing that loads one port more than the other, not a mismatch of the MIM itself, which the ac bench's mismatch samples carry.

## 6. Kit rules

The specification asks for LU.b and the wide-line spacing rules of Metal1 to Metal5 and TopMetal2 to be measured in a script of the project's own as well. The kit's deck runs all of them in the sign-off DRC. The front pass log (build/signoff/nelba_gm/drc/front.log) records `Executing rule LU.b`, and the metal pass log (build/signoff/nelba_gm/drc/back.log) records `Executing rule M1.e` to `Executing rule M5.e` and `Executing rule TM2.bR`, the TopMetal2 rule for lines wider than 5 um, with recommended rules on. All pass.

The kit's LU.b flags an N+ Activ shape only when no part of it comes within 20 um of a ptap, so a long device with its only tie at one end passes there. layout/latchup.py measures the rule as written. It grows every contacted P+ Activ outside the wells by 20 um, reports each part of N+ Activ outside the wells that is left over with the distance of its farthest point from the nearest tie, and exits with an error when there is one. `make latchup`, which `make test` runs before the sign-off, checks the drawn leaves, the logic's routed block and the whole macro. tests/measure/latchup_test.tcl gives the script known answers, and in it the planted fault tests/faults/gm_left_taps.patch, which removes the ptaps that start rows 1 to 5 of the transconductor (section 2.4), must leave a part of N+ Activ 20.26 um from its nearest tie.

The following table gives the counts of `make latchup` in the clean-clone CI run of 2291 s (README, section 2), the first after those ptaps were drawn.

| Cell | N+ Activ shapes outside wells | Substrate ties | Parts beyond 20 um |
|---|---|---|---|
| nelba_gm | 157 | 60 | 0 |
| nelba_bias | 163 | 90 | 0 |
| nelba_pwr | 21 | 8 | 0 |
| nelba_cint | 0 | 4 | 0 |
| nelba_ctrl | 905 | 8 | 0 |
| nelba_top | 1724 | 357 | 0 |

The wide-line spacing rules are measured by the kit's deck alone, and a script of the project's own for them stands open in signoff/pending.

## 7. Filter on the drawn leaves

signoff/nelba.toml names the layout of every drawn leaf, so each whole-circuit bench simulates the extracted transconductors, bias block, power switch and capacitors, and only the logic stays a netlist. The table gives the ac bench's figures from the clean-clone CI run of this release (extracted), with `signoff sim signoff/nelba.toml ac --corner tt,slow,fast --samples 0 --schematic` for comparison. The specification's window for f0 at one unit is 750 to 1250 Hz.

| Corner | f0, one unit, extracted (Hz) | f0, one unit, schematic (Hz) | f0, four units, extracted (Hz) | Q, one unit, extracted | Q, one unit, schematic |
|---|---|---|---|---|---|
| tt | 937.6 | 953.1 | 3725.6 | 1.005 | 0.999 |
| slow | 784.8 | 796.7 | 3122.3 | 1.001 | 0.996 |
| fast | 1193.6 | 1215.7 | 4727.0 | 0.952 | 0.946 |

The wiring of the drawn leaves and the core's 50 fF estimates lower f0 by 1.5 to 1.8 %; the capacitor's size centres the extracted figures, not the schematic's, in the window. An ac run takes about 21 s on the drawn leaves. Note that the extracted devices carry pre_layout=0, and before the 1e12 ohm node shunt was set in the configuration's simulator options, the operating point at four units (tt) and at one unit (slow) was not found on the extracted transconductor. With the bias block's arrays, two mismatch samples at slow found no operating point until the ac deck got its nodeset (design failures note, entry 24).

## 8. Whole macro

### 8.1 Floorplan

layout/nelba_top.py places the drawn leaves and the logic's routed block into nelba_top (doc/layout_top.png, `make layout-plot`) and draws every wire between them as an explicit strap. The transconductors are stacked at the right with their port stubs facing a channel of vertical Metal4 lines, the capacitors sit left of the channel with their TopMetal1 buses facing it, and the bias block is mirrored under the channel so that its pins face up. The power switch, the logic and a small cell of the core's hold switches and power-down clamps sit at the top left, their pins facing one band of horizontal straps along the top edge, the corner farthest from the bias block. The following table gives each block's place, in um from the macro's lower left corner, with x to the right.

| Block | Lower left | Upper right | Placement |
|---|---|---|---|
| nelba_bias | (250.0, 20.0) | (457.6, 179.8) | mirrored about x, pins up into the channel |
| nelba_gm, Xin | (311.0, 185.0) | (532.3, 315.9) | as drawn, stubs on its left edge |
| nelba_gm, Xdamp | (311.0, 325.0) | (532.3, 455.9) | as drawn |
| nelba_gm, Xfb | (311.0, 465.0) | (532.3, 595.9) | as drawn |
| nelba_gm, Xint | (311.0, 605.0) | (532.3, 735.9) | as drawn |
| nelba_cint, bp | (14.0, 215.0) | (252.1, 361.5) | as drawn, p bus at the bottom, n bus at the top |
| nelba_cint, lp | (14.0, 375.0) | (252.1, 521.5) | as drawn |
| nelba_ctrl | (14.0, 640.0) | (114.0, 740.0) | as routed, pins relabelled to the netlist's names |
| nelba_pwr | (125.0, 671.2) | (166.9, 740.0) | mirrored about x, pins up into the band |
| nelba_switch | (180.0, 726.7) | (204.1, 740.0) | mirrored about x, pins up into the band |

nelba_switch holds the ten devices that spice/nelba_bpf.spice places outside its leaves (the hold inverter, the four hold switches and the four power-down clamps), drawn with the rows of layout/rows.py: one substrate row of NMOS, the thick-oxide ones together, and one vdd-well row of PMOS. The core's wire-load estimates moved out of spice/nelba_bpf.spice into the core benches (benches/wires.inc), so that every cell that LVS compares holds only drawn devices.

### 8.2 Straps

The channel holds one Metal4 line for each of outp, outn, lpp, lpn, inp and inn, and the bias block's lines vcm, vgb, vbn, vbp and pd rise straight from its spines, so the bias lines take no turn between the bias block and the transconductors. Each transconductor stub meets its line on a Metal3 strap with one Via3. The two lines of each pair are adjacent, 1 um apart, run over the same length and have a vss shield line 2 um away on their outer sides (outp and outn between shields at x = 262 and 267 um, lpp and lpn between 267 and 272 um), so both lines of a pair see the same neighbours. The table gives the strap length of each net of a pair, as the script prints it.

| Pair | Positive (um) | Negative (um) |
|---|---|---|
| bp (outp, outn) | 1440.2 | 1435.7 |
| lp (lpp, lpn) | 649.3 | 648.3 |
| input (inp, inn) | 447.9 | 447.9 |

The top band holds one Metal3 strap a net, lowest first: outp, outn, lpp and lpn from the hold switches down into the channel, then pd, hold, the supplies, vddl, rst_n, the logic's outputs on their way to the power switch's isolation, the isolated selects u1, u2 and u34, and the logic-side pins. Since every rise comes from below, no other strap crosses the bp and lp rises. The logic's own outputs stay between the logic and the power switch, more than 100 um from the channel. The isolated selects cross above the channel's top 11 um over the ends of the bp and lp lines, 24 um over vbp's, 50 um over vgb's and 128 um over vcm's, and clk enters at the left edge, about 240 um from the channel. hold alone crosses the four lowest straps, where it reaches the switches that sit on bp and lp. u1, u2 and u34 run down Metal4 lines right of the transconductors and meet each one's Metal5 select bus.

vss and vdd run on 3 um TopMetal1 trunks at the left and right edges, joined above the band by 2 um TopMetal2 straps. The transconductors' Metal5 buses reach the right trunks through TopVia1, the bias block's supply spines reach them on Metal3, the capacitors' substrate rings reach the left vss trunk on Metal1, and the logic's rings take vss from the left trunk on TopMetal2 and vddl from the power switch through a TopMetal2 strap onto their outer ring. The macro draws about 5 uA, so the trunks, of a few ohms each, drop well under 1 mV. Every leaf taps the substrate to vss, which is the macro's one ground.

### 8.3 Pins

Every pin is a Metal3 rectangle on the left edge, 1 um deep, with its label on Metal3's text layer. The abstract build/layout/nelba_top.lef is written by layout/abstract.py from the GDS (`make layout`), with each pin on Metal3 and the rest of every metal layer that carries metal as obstruction, except a clearance of the layer's spacing round each pin. The table below was printed by layout/abstract.py; positions are the pins' centres.

| Pin | Metal | x (um) | y (um) | Edge |
|---|---|---|---|---|
| vss | Metal3 | 0.5 | 60.00 | left |
| vdd | Metal3 | 0.5 | 70.00 | left |
| ibias | Metal3 | 0.5 | 181.00 | left |
| vcm | Metal3 | 0.5 | 188.00 | left |
| inp | Metal3 | 0.5 | 190.00 | left |
| inn | Metal3 | 0.5 | 192.00 | left |
| outp | Metal3 | 0.5 | 194.00 | left |
| outn | Metal3 | 0.5 | 196.00 | left |
| units0 | Metal3 | 0.5 | 689.98 | left |
| clk | Metal3 | 0.5 | 691.66 | left |
| en | Metal3 | 0.5 | 759.00 | left |
| rdy | Metal3 | 0.5 | 760.00 | left |
| units1 | Metal3 | 0.5 | 761.00 | left |

### 8.4 Area and verification

The macro measures 551.0 um by 775.0 um, or 0.427 mm2, of which the leaves take 0.23 mm2. The left column below the bp capacitor and between the lp capacitor and the logic is empty; it keeps the capacitors beside the transconductors that they load.

`signoff run signoff/nelba_top.toml` runs the kit's DRC deck on the whole macro with no violation (density and antenna rules are not run), matches 1058 devices and 13 ports in netgen, extracts 13,428 fF of wiring with Magic (capacitance only), and passes the abstract's check: every pin on its own net's metal, no metal under no pin or obstruction, and the size of the layout. The routed logic block has its own configuration, signoff/nelba_ctrl.toml, whose DRC runs on the block alone before it is placed (doc/flow.md, section 6).

The planted fault tests/faults/top_vgb_strap.patch leaves out the strap from the vgb line to the top transconductor, and the whole macro's LVS catches it.

### 8.5 Centre frequency of the whole macro

signoff/nelba_top.toml's ac bench (scripts/ac_top.tcl) runs on the whole macro's extraction. A transient first wakes the macro through its own power switch and logic (benches/ac_top_state.sp, en at 67 us, rdy at 127 us, stopped at 150 us with clk low). The operating point alone has no memory, so the ac run (benches/ac_top.sp) holds the logic's nodes at their voltages at the end of that transient. The holding sources carry at most 13.3 pA, which the script checks against 1 nA, so they choose the synchroniser's state and do not set any level, and the run stops unless rdy is high (design failures note, entry 31). The table compares f0 at one unit from that run with the leaves-extracted figure of signoff/nelba.toml's ac bench, both from the clean-clone CI run, and with the schematic of the whole macro (`signoff sim signoff/nelba_top.toml ac --corner tt,slow,fast --schematic`, where every leaf is its schematic and the core's wiring is left out).

| Corner | Whole macro extracted (Hz) | Leaves extracted, wiring estimated (Hz) | Schematic (Hz) | Q, whole macro extracted | Peak gain, whole macro extracted (dB) |
|---|---|---|---|---|---|
| tt | 936.4 | 937.6 | 953.7 | 1.006 | -0.13 |
| slow | 783.9 | 784.8 | 797.2 | 1.002 | -0.14 |
| fast | 1191.9 | 1193.6 | 1216.7 | 0.952 | -0.63 |

The whole macro reads 0.1 % under the leaves with the estimate at every corner, so the drawn straps and the switch cell load bp and lp a little more than 50 fF a node, and both stay at least 33 Hz inside the window. The gain at 1 kHz from a 4.5 ms transient of the whole extracted macro at tt (benches/thd_top.sp, 200 mVpp) is -0.25 dB, against -0.24 dB on the leaves, with THD of -68.3 dB on both. The configuration took 762 s in the CI run on two jobs.
