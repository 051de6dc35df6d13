# Nelba bias block (`spice/nelba_bias.spice`)

`.subckt nelba_bias ibias pd vbp vbn vgb vcm vdd vss`. It uses only the kit's
lv MOSFETs and `rhigh`. The standalone check is `benches/bias_check.sp`.

## Topology

- **vbn**: `ibias` goes through a series PMOS switch into node `dn`, the
  drains of exactly 4 n-fingers. Their gates are the line `vbn`. An 8 Mohm
  `rhigh` string (8 units) joins `dn` to `vbn`. It carries no DC current,
  because `vbn` only feeds gates, so at DC this is a plain diode (`dn` sits
  2 mV above `vbn`). At wake-up, the part of `ibias` that the fingers cannot
  yet sink flows through the string and lifts `dn` 0.35 to 0.6 V above `vbn`.
  A small NMOS follower (gate `dn`, source `vbn`) then charges the 5.6 pF
  line with about 1 uA. It turns off by itself as the fingers take over, so
  there is no overshoot.
- **vbp**: 4 n-fingers on `vbn` feed a diode of 2 p-fingers, which carries
  100 nA. A PMOS series switch between them opens in power-down.
- **vcm / vref**: a divider of 10 equal `rhigh` units of 1 Mohm each,
  10 Mohm in all, with a PMOS switch at the top. `vref` is the tap at
  0.8 vdd and `vcm` the tap at 0.5 vdd.
- **vgb**: 2 p-fingers on `vbp` feed 100 nA into one replica pair half. Its
  well is at `vcm` and its drain goes straight to vss. An OTA drives `vgb` so
  that the replica's source sits at `vref`. The OTA is symmetric, with an
  NMOS input pair and a tail of 2 n-fingers (50 nA). Its PMOS and NMOS
  mirrors copy the current 1:4 into the output, so the output runs at
  100 nA and can slew 200 nA.
- **Power-down**: an internal inverter makes `pdb`.

Why the replica drain goes straight to vss: with the composite's output
resistance, moving the drain from 0 V to 0.4 V moves `vgb` by 20 uV at every
corner. An NMOS diode would add a device and take headroom for nothing.

## Sizes and reasons

| device | size | reason |
| --- | --- | --- |
| n-finger, p-finger, pair half | given | matched to the transconductor |
| XMSW (series switch) | PMOS 1u/1u, well at the pin | gate at vss is enough because Vsg equals the pin voltage (0.28 to 0.42 V); l=1u keeps the off-leak at 0.1 nA |
| XMTI (pin tie) | PMOS 1u/0.5u | carries 114 nA back to vdd with a drop below 1 mV |
| XRHA..H | 8 x 1 Mohm | R x ibias is at least 0.6 V, even at res_bcs and 70 C, enough to turn the helper on |
| XMH (helper) | NMOS 0.3u/0.13u | minimum L has the highest lv NMOS Vt (halo), so the DC leak into `vbn` is only 0.27 nA at ff (+0.16 % on the mirror); gives about 1 uA at wake |
| XMHE (helper enable) | PMOS 0.5u/0.5u | an off PMOS blocks the helper's NMOS leak in power-down |
| XMPN, XMPG (pulldowns) | NMOS 0.3u/0.13u | lowest-leak NMOS: 0.1 nA in running at ff |
| XMNS (vbp series) | PMOS 2u/1u, well at vbp | stops the 4 n-fingers (1.2 nA each at ff with vdd across) in power-down; its 8 mV drop keeps their drain at 0.46 V (slow) |
| XMDS (divider switch) | PMOS 2u/1u | Ron is 8 to 10 kohm (0.1 % of 10 Mohm); off-leak 0.17 nA |
| XR1..10 | 10 x 1 Mohm (w=0.5u, 2 x 154 um) | equal units, so the ratio is set by matching; see "Divider value" |
| XMOH (OTA header) | PMOS 1u/1u | off in power-down, so the OTA's NMOS see no supply; 3 mV drop |
| XMIA/B (inputs) | NMOS 4u/1u | weak inversion (gm/I = 32/V); NMOS because the inputs sit at 0.8 vdd |
| OTA mirrors | p-finger and n-finger geometry, 1:4 at the output | 100 nA at the output, 200 nA of slew into 3 pF |
| inverter | PMOS 0.3u/1u, NMOS 0.3u/0.13u | lowest off-leak of each type |

Leakage set most of these choices. At ff and 70 C, an off lv NMOS with
L >= 0.5 um leaks about 3 nA (1.2 nA for an n-finger). PMOS switches of the
sizes above leak 0.03 to 0.17 nA. In power-down, every path from vdd to vss
therefore holds an off PMOS.

## Divider value

The brief suggests 20 Mohm; the divider is 10 Mohm instead (100 nA at 1.0 V,
50 nA more than suggested). With the bench's `vcm` load, 1.0 pF of NMOS gates
(an assumption: 32 gates of 2u/2u) plus 0.3 pF for the wells, 20 Mohm gave:

- `vcm` within 1 % after 36.6 us at slow, and within 1 mV only after 46 us;
- `vgb` settled after 31 us at slow;
- a `vcm` error of -6.6 mV at fast. The gate tunnelling current of the load
  (16 pA/um2 at 0.55 V, ff, 70 C) flows through the tap's source resistance.

The source resistance of `vcm` is now 2.5 Mohm (1.5 Mohm at fast). The `vcm`
error is that resistance times whatever gate leakage the transconductor puts
on the pin.

## Figures (bench output)

The corners are tt (1.0 V, 27 C, 100 nA), slow (ss, res_wcs, 0.9 V, 0 C,
91 nA) and fast (ff, res_bcs, 1.1 V, 70 C, 114 nA). Loads: 320 n-fingers on
`vbn` (drains at 0.45 V); 64 p-fingers on `vbp` (drains at 0.7 V); 32 pair
halves on `vgb` (source at 0.8 vdd, drain at 0.4 V, well at vdd/2); the
`vcm` load above.

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| vbn_v | 0.2490 | 0.3329 | 0.1589 |
| vbp_v | 0.6268 | 0.4672 | 0.7987 |
| vgb_v | 0.4812 | 0.3351 | 0.6401 |
| vcm_v (err mV) | 0.4989 (-1.1) | 0.4495 (-0.5) | 0.5462 (-3.8) |
| vref_v (err mV) | 0.7991 (-0.9) | 0.7194 (-0.6) | 0.8777 (-2.3) |
| vsrc_replica_v, minus vref (mV) | 0.7987 (-0.34) | 0.7194 (+0.02) | 0.8761 (-1.6) |
| vpin_v, running | 0.354 | 0.417 | 0.276 |
| nfinger_ratio (1 n-finger / (ibias/4)) | 0.9998 | 0.9991 | 1.021 |
| pfinger_ratio (1 p-finger / (ibias/2)) | 0.998 | 0.985 | 1.030 |
| i_block_na (vdd current less ibias) | 476 | 408 | 605 |
| t_settle_vbn_us (1 %) | 6.9 | 6.2 | 10.1 |
| t_settle_vbp_us (1 %) | 6.6 | 7.8 | 5.2 |
| t_settle_vgb_us (1 %) | 14.7 | 15.9 | 15.6 |
| t_settle_vcm_us (1 %) | 12.6 | 16.6 | 9.5 |
| t_settle_vcm_1mv_us | 17.5 | 23.3 | 17.8 |
| i_pd_na | 0.056 | 0.007 | 0.97 |
| c_vbn_pf / c_vbp_pf / c_vgb_pf | 5.63 / 1.45 / 3.08 | 5.44 / 1.42 / 2.99 | 5.84 / 1.48 / 3.24 |

Wake-up times run from the pd edge to the last entry into the band. A run
with a 0.1 us maximum step instead of 0.5 us moves them by less than 0.4 us.
Over the wake-up there is no overshoot on any line (below 0.2 %). At slow,
the pin rises transiently to 0.87 V, while `dn` lifts the helper.

The 32 load halves on `vgb` in the bench have their sources fixed at
0.8 vdd. Their current (`i_pair_half_na`) therefore shows the replica's
source error at about 2.5 % per mV. In the transconductor, the p-tails set
the pair current instead.

Power in running at tt is 476 nA, or 0.48 uW, excluding ibias itself. It
splits into the vbp branch (100 nA), the divider (100 nA), the replica
(100 nA) and the OTA (175 nA).

## vgb loop stability

- Loop gain, broken at the OTA's inverting input in scratch: 52 to 55 dB at
  DC, unity at 79 to 103 kHz, phase margin 81 to 84 deg over the three
  corners (with the 32 pair halves, 3.0 to 3.2 pF).
- Bench step, 5 nA into `vgb`: the deviation is 2.3 to 3.3 mV, the overshoot
  below 0.1 % and the undershoot after release below 0.13 %, so it does not
  ring.

## Power-down

With pd = 1:

- `vbn`, `vgb`, `vcm` and `vref` are below 1 mV (the largest is `vref`,
  1.0 mV at fast, the divider switch's leak through 8 Mohm);
- `vbp` and the pin are at vdd;
- the ibias source's 114 nA returns to vdd through the pin tie.

The vdd current, with the bench's ibias source still connected, is 0.97 nA
at fast (target 3 nA), 0.06 nA at tt and 0.007 nA at slow. Across
six more combinations checked (ss/ff/sf/fs, 0.9 or 1.1 V, 0 or 70 C), it
stays below 1 nA and the wake-up stays below 21 us.

## Known limits

- **Diode drain voltage.** At fast, the ibias diode's drain-source voltage
  is only `vbn` = 0.16 V, while the fixed loads in the transconductor sit at
  0.35 to 0.45 V. So one n-finger carries ibias/4 + 2.1 % there; at tt and
  slow the error is below 0.1 %. A follower level shift would fix it, but
  it needs a bleed current and a compensation network, and the shift it
  gives spreads 0.1 to 0.45 V over the corners, which puts the pin near vdd
  at slow. It is left for a later revision.
- **DC operating point.** With pd = 0 the DC operating point converges at
  all corners after ngspice's dynamic gmin stepping. The first iteration
  reports "singular matrix" on the `dn`-`vbn` string, because every switch
  starts off.

## Running the check

`benches/bias_check.sp` includes `../spice/nelba_bias.spice`. ngspice
resolves that path relative to the deck's own folder, so the deck runs from
any folder that holds the kit's `.spiceinit`:

    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit /tmp/run/
    cd /tmp/run && export PDK=ihp-sg13g2 && ngspice -b /work/main/benches/bias_check.sp

The corner is set by the four lines under `* ---- corner ----`; as written,
they give tt. Each run takes about 1 s.
