# Nelba bias block

## 1. Design

The bias block (spice/nelba_bias.spice) turns the 100 nA PTAT reference into the three gate lines of the transconductors and the vcm reference. It uses kit lv MOSFETs and rhigh resistors only.

- vbn: the ibias pin feeds, through a PMOS series switch, the drains of exactly four n-fingers whose gates form vbn, so one n-finger elsewhere carries ibias/4. A 2 Mohm rhigh string joins the drains (dn) to vbn and carries no DC current.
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

The OTA has an NMOS input pair (1 um by 4 um, moderate inversion) on a 100 nA tail of four n-fingers, PMOS diode loads and a 1:4 symmetric output. NMOS inputs are used because they sit at 0.8 vdd. The replica is a source follower of vgb. A rise of the sense gate pulls vgb down, and the replica's source follows vgb with a gain of about 0.8, so the loop is negative and its gain is -v(rsrc)/v(rsen). The dominant pole is at vgb, which carries the 32 pair halves of the core (7 pF) and the OTA's output resistance of about 100 Mohm. With an OTA transconductance of about 5 uS, this gives a DC loop gain near 50 dB and a crossover near 100 kHz. The non-dominant poles of the two current mirrors lie near 1 MHz and above, about ten times the crossover, so no compensation capacitor is needed.

At ff and 70 C the loop gain starts at -180 degrees. The replica's well current enters the vcm divider and moves vref with vgb, which feeds the OTA's positive input, and this outweighs the OTA's small output conductance. The open loop then has a right-half-plane pole near 70 Hz. The closed loop stays stable, because the loop gain is far above unity there and the Nyquist plot encircles -1 once counter-clockwise, as one unstable open-loop pole requires. The phase margin is read at the crossover.

The input pair was first 4 um by 1 um in weak inversion. Its low gate-source voltage put the tail within 20 mV of the load diodes' gates at slow, so the pair worked in triode, and while the replica's source sat above vref after a wake-up the OTA sank only a fraction of its 400 nA. The 1 um by 4 um pair keeps the same area for offset and holds its drain-source voltage at 60 mV at slow and 130 mV at fast.

## 3. Wake-up

In power-down the ibias pin sits at vdd, so when pd falls its charge lifts dn well above vbn. Two followers from dn then act until dn has fallen back to within a threshold of vbn:

- XMH charges the load gates on vbn from a branch that XMHE limits to 1 uA at slow and 2.2 uA at fast.
- XMHP pulls vbp down into vbn, through a PMOS switch that is off in power-down.

vbp must reach its level early, because the replica's source cannot follow vgb up while the replica's current source is off, and the OTA then winds vgb up. Without XMHP the OTA drove vgb up to 0.3 V above its final level at slow, and vgb took 25 us to settle. An overshoot of vbn drains only through the string, so the string is kept at 2 Mohm. At 8 Mohm an overshoot at fast took 40 us to clear.

## 4. Power-down

With pd high the series switch opens the ibias diode and a PMOS ties the pin to vdd, so the reference returns to vdd. vbn, vgb, vcm and vref go to vss and vbp goes to vdd, which turns every PMOS tail off. Every path from vdd to vss then holds an off PMOS, because an off lv NMOS leaks about 1 nA at ff and 70 C. The vbp helper has its own PMOS switch for this reason.

## 5. Figures

The bias bench (benches/bias.sp) loads the lines with the core's four transconductors, every unit on, inputs, outputs and sense inputs at vcm. The units close their switches as pd falls, as in the macro. Line currents are read on probe fingers that copy each line through a follower, and the line capacitance on a fifth transconductor held at the running levels. pd is released at 10 us, and a settling time is the last entry into a 1 % band about the level at 60 to 65 us.

The figures below come from the bias bench in the clean-clone CI run of this release, which runs `signoff run signoff/nelba.toml` with the bias block and the transconductors simulated from their extracted layouts (Magic, capacitance only), as signoff/nelba.toml names them. The line capacitances are those of the fifth, extracted transconductor alone. ibias comes from the benches' reference (the datasheet, section 6), and the settling times hold for that reference. With less capacitance on the reference's gate and line, the lines settle later.

| Figure | tt | slow | fast |
|---|---|---|---|
| replica loop phase margin (deg) | 83.4 | 81.8 | 86.5 |
| replica loop gain at 0.1 Hz (dB) | 52.4 | 50.9 | 62.6 (phase -180) |
| replica loop crossover (kHz) | 103 | 100 | 91 |
| vgb within 1 % after power-down (us) | 19.8 | 28.2 | 27.1 |
| vbn within 1 % (us) | 19.6 | 23.0 | 31.4 |
| vbp within 1 % (us) | 13.5 | 21.0 | 21.1 |
| vcm within 1 % (us) | 7.6 | 17.7 | 4.8 |
| vgb overshoot at wake-up (mV) | 76 | 132 | 59 |
| vbn overshoot at wake-up (%) | 9 | 0 | 55 |
| replica source less vref (mV) | -0.24 | 0.14 | -0.65 |
| block current less ibias (nA) | 653 | 567 | 812 |
| power-down current (nA) | 0.20 | 0.11 | 1.16 |
| n-finger current over ibias/4 | 0.997 | 0.996 | 1.013 |
| p-finger current over ibias/2 | 0.991 | 0.989 | 1.015 |
| line capacitance vbn, vbp, vgb (pF) | 7.98, 1.72, 7.21 | 7.76, 1.68, 6.84 | 8.24, 1.75, 7.82 |

The first release, with single bottoms in the diodes and the block as its schematic, settled vgb in 17.3, 18.9 and 20.7 us and vbn in 16.2, 12.7 and 22.8 us. The arrays of section 1 put sixteen times the gate area of each diode finger on vbn and vbp, which the diode's own current must charge; that is the likely cause of the later settling, though no run has separated it from the drawn block's wiring. vgb within 1 % now takes up to 28.2 us at slow against the 40 us of the bias_settle row. The fourth-order channel doubles the transconductors' share of that load. On its eight transconductors (benches/bias_ch4.sp, `signoff sim signoff/nelba_ch4.toml bias_ch4 --corner tt,slow,fast` on the extracted leaves) vgb settles within 1 % in 15.9, 46.2 and 35.7 us, and the replica loop keeps 89.4, 89.0 and 89.5 degrees. The slow corner misses the channel's 40 us row. vbn is the slow line there: the 2 Mohm string keeps dn under the wake follower's threshold at ss, so ibias alone charges the 16 pF of vbn, and at ff the vbp helper's charge overshoots vbn and drains only through the string. A design that met the row (a 6 Mohm string with a bypass gated by vgb and a doubled replica OTA tail) left operating points at slow unsolved and was not kept; the design failures note, entry 37, gives the four attempts, and the row stands in signoff/pending.

benches/bias.sp and benches/bias_ch4.sp share every line but their loads from benches/bias_lines.inc, and each sets the number of transconductors that it places.

A 5 nA step into vgb moves it by 1.2 to 1.5 mV with no overshoot at any corner.

## 6. Known limits

At fast the ibias diode's drain sits at vbn, 0.19 V, while the loads sit at 0.35 to 0.45 V, so one n-finger carries ibias/4 plus about 2 %. The common-mode loop absorbs this. The vcm source resistance is 2.5 Mohm, so gate leakage on vcm at fast shifts it by a few millivolts. At fast vbn overshoots its level by 0.11 V for a few microseconds after power-down is released, so the loads and tails carry several times their current for that time.
