# Nelba bias block

## 1. Design

The bias block (spice/nelba_bias.spice) turns the 100 nA PTAT reference into the three gate lines of the transconductors and the vcm reference. It uses kit lv MOSFETs and rhigh resistors only.

- vbn: the ibias pin feeds, through a PMOS series switch, the drains of exactly four n-fingers whose gates form vbn, so one n-finger elsewhere carries ibias/4. A 6 Mohm rhigh string joins the drains (dn) to vbn and carries no DC current, and XMHB bypasses it at the fast corner (section 3).
- vbp: four n-fingers feed a diode of two p-fingers, so one p-finger carries ibias/2.
- Matching: every finger of these three diodes and mirrors has the core's geometry. The n-fingers' bottoms and the vbp diode's p-fingers are arrays of sixteen of the core's units, four strings of four in series (nelba_nbottom, nelba_parray), whose W/L is one unit's. Each finger thus keeps the core's operating point with sixteen times its area, because the shared bias path set most of f0's mismatch (doc/mismatch.md).
- vcm and vref: a divider of ten equal 1 Mohm rhigh units gives vcm at 0.5 vdd and vref at 0.8 vdd. Equal units set the ratio by matching.
- vgb: two p-fingers feed 100 nA into a replica pair half whose well sits at vcm. An OTA holds the replica's source at vref, so the pair sources sit 0.3 vdd above vcm (section 2).

The replica's drain goes straight to vss. With the composite's output resistance, moving that drain from 0 V to 0.4 V moves vgb by 20 uV.

The block has the following ports.

| Port | Direction | Function |
|---|---|---|
| ibias | in | PTAT reference current, sunk while running, tied to vdd in power-down |
| pd | in | 1 powers the block down |
| vbp, vbn | out | tail and load gate lines of every transconductor |
| vgb | out | gate line of every pair half |
| vcm | out | common-mode reference, 0.5 vdd |
| rsrc | out | replica source |
| rsen | in | OTA sense gate, tied to rsrc by the level above |
| vdd, vss | supply | 0.9 to 1.1 V |

rsrc and rsen are separate ports so that the replica loop can be broken at a gate for its loop-gain measurement.

## 2. Replica loop

The OTA has an NMOS input pair (1 um by 4 um, moderate inversion) on a 200 nA tail of eight n-fingers, PMOS diode loads and a 1:4 symmetric output, which carries 400 nA at rest and up to 800 nA when it slews. NMOS inputs are used because they sit at 0.8 vdd. The replica is a source follower of vgb. A rise of the sense gate pulls vgb down, and the replica's source follows vgb with a gain of about 0.8, so the loop is negative and its gain is -v(rsrc)/v(rsen). The dominant pole is at vgb, which carries the 32 pair halves of one core (7 pF), or the 64 of the fourth-order channel (14 to 16 pF), and the OTA's output resistance. The crossover is 131 to 159 kHz with one core and 60 to 73 kHz with two, and the DC loop gain is 47 to 74 dB. The non-dominant poles of the two current mirrors move up with the tail current, so the margin is 80 to 84 degrees with one core and 89 to 90 degrees with two, and no compensation capacitor is needed.

With the earlier 100 nA tail, the loop gain at ff and 70 C started at -180 degrees. The replica's well current enters the vcm divider and moves vref with vgb, which feeds the OTA's positive input, and this outweighed the OTA's small output conductance, so the open loop had a right-half-plane pole near 70 Hz and a stable closed loop. With the 200 nA tail the output conductance is the larger term, and the loop gain starts at 0 degrees at every corner. The phase margin is read at the crossover.

The input pair was first 4 um by 1 um in weak inversion. Its low gate-source voltage put the tail within 20 mV of the load diodes' gates at slow, so the pair worked in triode, and while the replica's source sat above vref after a wake-up the OTA sank only a fraction of its then 400 nA. The 1 um by 4 um pair keeps the same area for offset, and on the 100 nA tail it held its drain-source voltage at 60 mV at slow and 130 mV at fast. That figure has not been measured again on the 200 nA tail.

## 3. Wake-up

In power-down the ibias pin sits at vdd, so when pd falls its charge lifts dn well above vbn. Two followers from dn then act until dn has fallen back to within a threshold of vbn:

- XMH charges the load gates on vbn from a branch that XMHE limits to 1 uA at slow and 2.2 uA at fast.
- XMHP pulls vbp down into vbn, through a PMOS switch that is off in power-down.

vbp must reach its level early, because the replica's source cannot follow vgb up while the replica's current source is off, and the OTA then winds vgb up. Without XMHP the OTA drove vgb up to 0.3 V above its final level at slow, and vgb took 25 us to settle.

vgb cannot settle before vbn and vbp do, because the replica's current follows vbp. The string from dn to vbn decides how long the followers act. Once the pin's charge is spent, dn stands at most ibias times the string's resistance above vbn, which with 2 Mohm is below XMH's threshold at ss and 0.9 V. From there only ibias charges vbn, and the line settles with the time constant of its capacitance over the diode's transconductance, about 10 us for 16 pF at slow. At ff the followers' charge, most of it from vbp, overshoots vbn, and the overshoot can drain only back through the string. A long string therefore helps the slow corner and delays the fast one. With the eight transconductors of the fourth-order channel no single string met 40 us at both. The table gives vgb's settling within 1 % of its final level in runs of the bias_ch4 bench that take the final level at 120 to 130 us, with the bias block as its schematic and the transconductors extracted.

| String | slow (us) | fast (us) |
|---|---|---|
| 1 Mohm | 58.7 | 20.9 |
| 2 Mohm (previous block) | 51.9 | 38.6 |
| 3 Mohm | 44.0 | 48.4 |

The string is now 6 Mohm, which keeps XMH acting at slow, and XMHB (8 um by 1 um, two fingers) bypasses it where the overshoot occurs. Its gate is on vgb, which sits 0.45 V above vbn at ff, 0.22 V at tt and 0.02 V at ss, so the bypass conducts at ff, weakly at tt and not at ss. vgb is held at vss in power-down and rises only as the OTA wakes, so the bypass does not cut the followers short at the start. Like the string, it carries no DC current, but its gate leakage flows into the diode and adds to ibias. A bypass of 16 um by 2 um settled vgb with two cores in 19.2 us at tt, but raised f0 at one unit by 0.3 % at ff and 70 C (1193.6 to 1197.2 Hz in the ac bench). The bypass of a quarter of that gate area moves f0 by 0.08 % there and settles vgb at tt in 28.2 us.

The replica OTA's tail was doubled to eight n-fingers at the same time, because after vbp settles vgb still has to come down from its wake-up overshoot through the OTA. In the same schematic runs, with the larger bypass, this took vgb's settling at slow from 31.7 to 26.7 us with two cores. The doubled tail costs 350 nA, or 0.35 uW at tt.

## 4. Power-down

With pd high the series switch opens the ibias diode and a PMOS ties the pin to vdd, so the reference returns to vdd. vbn, vgb, vcm and vref go to vss and vbp goes to vdd, which turns every PMOS tail off. Every path from vdd to vss then holds an off PMOS, because an off lv NMOS leaks about 1 nA at ff and 70 C. The vbp helper has its own PMOS switch for this reason.

## 5. Figures

The bias bench (benches/bias.sp) loads the lines with the core's four transconductors, every unit on, inputs, outputs and sense inputs at vcm. The units close their switches as pd falls, as in the macro. Line currents are read on probe fingers that copy each line through a follower, and the line capacitance on a fifth transconductor held at the running levels. pd is released at 10 us, and a settling time is the last entry into a 1 % band about the level at 60 to 65 us.

The figures below come from `signoff sim signoff/nelba.toml bias --corner tt,slow,fast -j 2`, with the bias block and the transconductors simulated from their extracted layouts (Magic, capacitance only), as signoff/nelba.toml names them. The line capacitances are those of the fifth, extracted transconductor alone.

| Figure | tt | slow | fast |
|---|---|---|---|
| replica loop phase margin (deg) | 80.4 | 81.4 | 84.1 |
| replica loop gain at 0.1 Hz (dB) | 49.4 | 46.7 | 74.2 |
| replica loop crossover (kHz) | 159 | 131 | 155 |
| vgb within 1 % after power-down (us) | 19.4 | 21.9 | 15.4 |
| vbn within 1 % (us) | 20.6 | 18.5 | 21.7 |
| vbp within 1 % (us) | 14.2 | 15.9 | 10.5 |
| vcm within 1 % (us) | 7.3 | 12.7 | 4.8 |
| vgb overshoot at wake-up (mV) | 32 | 150 | 0 |
| vbn overshoot at wake-up (%) | 10 | 2 | 17 |
| replica source less vref (mV) | -0.25 | 0.33 | -0.66 |
| block current less ibias (nA) | 1005 | 884 | 1223 |
| power-down current (nA) | 0.20 | 0.11 | 1.16 |
| n-finger current over ibias/4 | 0.997 | 0.997 | 1.013 |
| p-finger current over ibias/2 | 0.991 | 0.990 | 1.015 |
| line capacitance vbn, vbp, vgb (pF) | 7.98, 1.72, 7.21 | 7.76, 1.68, 6.84 | 8.24, 1.75, 7.82 |

The clean-clone CI run of the previous block (2 Mohm string, 100 nA tail) gave 19.8, 28.2 and 27.1 us for vgb and 83.4, 81.8 and 86.5 degrees of margin. The first release, with single bottoms in the diodes and the block as its schematic, settled vgb in 17.3, 18.9 and 20.7 us and vbn in 16.2, 12.7 and 22.8 us. The arrays of section 1 put sixteen times the gate area of each diode finger on vbn and vbp, which the diode's own current must charge.

The bias_ch4 bench (benches/bias_ch4.sp) is the same bench with the eight transconductors of the fourth-order channel on the lines and the capacitance copy counted eight times. Its rows in signoff/nelba_ch4.toml are vgb within 1 % in at most 40 us and a replica loop margin of at least 55 degrees. The table gives its figures from `signoff sim signoff/nelba_ch4.toml bias_ch4 --corner tt,slow,fast -j 2` on the extracted leaves, with the previous block and with this one.

| Figure | block | tt | slow | fast |
|---|---|---|---|---|
| vgb within 1 % after power-down (us) | previous | 15.9 | 46.2 | 35.7 |
| | this block | 28.2 | 20.8 | 8.2 |
| replica loop phase margin (deg) | previous | 89.4 | 89.0 | 89.5 |
| | this block | 88.7 | 89.3 | 90.0 |
| replica loop crossover (kHz) | previous | 47 | 46 | 43 |
| | this block | 73 | 60 | 71 |
| vbn within 1 % (us) | previous | 4.4 | 40.0 | 40.5 |
| | this block | 29.5 | 9.5 | 20.7 |
| block current less ibias (nA) | previous | 652 | 548 | 818 |
| | this block | 1009 | 884 | 1218 |
| line capacitance vbn, vgb (pF) | this block | 16.0, 14.4 | 15.5, 13.7 | 16.5, 15.6 |

The bench takes the final levels at 60 to 65 us, before the previous block had settled at slow, so its 46.2 us understates that case, and the schematic run of section 3 gave 51.9 us. With this block, the same bench run to 130 us with the final levels taken at 120 to 130 us gives 29.7, 20.3 and 7.9 us on the extracted leaves.

A 5 nA step into vgb moves it by 0.8 to 1.2 mV with one core and 0.9 to 1.3 mV with two, with no overshoot at any corner.

The ac bench on the extracted leaves (`signoff sim signoff/nelba.toml ac --corner tt,slow,fast --samples 0 -j 2`) gives f0 at one unit of 937.5, 784.8 and 1194.5 Hz, against 937.6, 784.8 and 1193.6 Hz in the same bench on the previous block's extraction. The fast corner's 0.08 % is the bypass's gate leakage of section 3. The power bench (`signoff sim signoff/nelba.toml power --corner tt`, extracted leaves, run with the larger bypass, which carries no current) gives 4.92 uW at four units against the 6 uW limit.

## 6. Known limits

At fast the ibias diode's drain sits at vbn, 0.19 V, while the loads sit at 0.35 to 0.45 V, so one n-finger carries ibias/4 plus about 2 %. The common-mode loop absorbs this. The vcm source resistance is 2.5 Mohm, so gate leakage on vcm at fast shifts it by a few millivolts. At fast vbn overshoots its level by 17 % (32 mV) for a few microseconds after power-down is released with one core, so the loads and tails carry more than their current for that time.
