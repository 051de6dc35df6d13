# Nelba bias block

## 1. Design

The bias block (spice/nelba_bias.spice) turns the 100 nA PTAT reference into the three gate lines of the transconductors and the vcm reference. It uses kit lv MOSFETs and rhigh resistors only.

- vbn: the ibias pin feeds, through a PMOS series switch, the drains of exactly four n-fingers whose gates form vbn, so one n-finger elsewhere carries ibias/4. An 8 Mohm rhigh string joins the drains to vbn and carries no DC current. At wake-up the part of ibias that the fingers cannot yet sink lifts the drains, and a small NMOS follower charges the 6 pF of load gates on vbn with about 1 uA, then turns itself off.
- vbp: four n-fingers feed a diode of two p-fingers, so one p-finger carries ibias/2.
- vcm and vref: a divider of ten equal 1 Mohm rhigh units gives vcm at 0.5 vdd and vref at 0.8 vdd. Equal units set the ratio by matching.
- vgb: two p-fingers feed 100 nA into a replica pair half whose well sits at vcm. A symmetric OTA with an NMOS input pair, a 100 nA tail and a 1:4 output holds the replica's source at vref, so the pair sources sit 0.3 vdd above vcm.

The replica's drain goes straight to vss. With the composite's output resistance, moving that drain from 0 V to 0.4 V moves vgb by 20 uV.

## 2. Power-down

With pd high the series switch opens the ibias diode and a PMOS ties the pin to vdd, so the reference returns to vdd. vbn, vgb, vcm and vref go to vss and vbp goes to vdd, which turns every PMOS tail off. Every path from vdd to vss then holds an off PMOS, because an off lv NMOS leaks about 1 nA at ff and 70 C.

## 3. Figures

The bias bench (benches/bias.sp) loads the lines with stand-ins for the transconductors: 320 n-fingers on vbn, 64 p-fingers on vbp and 32 pair halves on vgb. The figures below come from the schematic in signoff runs of the bias bench at each corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| vgb within 1 % after power-up (us) | 38.2 | 39.3 | 39.7 |
| replica source less vref (mV) | -0.41 | -0.27 | -0.77 |
| block current less ibias (nA) | 654 | 568 | 796 |
| power-down current (nA) | 0.07 | 0.01 | 0.97 |

## 4. Known limits

At fast the ibias diode's drain sits at vbn, 0.19 V, while the loads sit at 0.35 to 0.45 V, so one n-finger carries ibias/4 plus about 2 %. The common-mode loop absorbs this. The vcm source resistance is 2.5 Mohm, so gate leakage on vcm at fast shifts it by a few millivolts.
