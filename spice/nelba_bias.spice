* ==============================================================================
* nelba_bias.spice : bias lines, replica gate bias and vcm reference
* ==============================================================================

* Power-down opens the ibias diode and ties the pin to vdd, pulls vbn, vgb,
* vcm and vref to vss and vbp to vdd. Every path from vdd to vss then holds
* an off PMOS, because an off lv NMOS leaks about 1 nA at ff, 70 C.

* The replica's source comes out as rsrc and the OTA's sense gate as rsen,
* tied together by the level above, so that the replica loop can be broken
* at a gate for its loop-gain bench.

.subckt nelba_bias ibias pd vbp vbn vgb vcm rsrc rsen vdd vss

* power-down inverter
XMIP pdb pd vdd vdd sg13_lv_pmos w=0.3u l=1u         $ long: 44 pA off-leak in pd at ff 70 C
XMIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u      $ minimum L has the highest lv NMOS Vt (halo), least leak in running

* ibias diode, 4 n-fingers on vbn
* Each finger is the core's top device over a bottom array of sixteen core
* bottoms, four strings of four, whose W/L is one bottom's: the finger keeps
* the core's geometry and operating point with sixteen times the area. The
* bottoms set the diode's share of f0 mismatch (1.5 % at slow with one
* bottom a finger); the tops add under 0.05 %.
XMTI ibias pdb vdd vdd sg13_lv_pmos w=1u l=0.5u      $ ties the pin to vdd in pd, 114 nA at mV drop
XMSW dn pd ibias ibias sg13_lv_pmos w=1u l=1u        $ series switch, gate at vss in running; well at the pin so Vsg = pin (0.28 to 0.42 V) is enough; l=1u: 0.1 nA off-leak
XMD1A dn vbn d1 vss sg13_lv_nmos w=8u l=0.5u         $ n-finger 1 of 4 (top), exactly 4 so one finger carries ibias/4
XD1B  d1 vbn vss nelba_nbottom                        $ n-finger 1 of 4 (bottom array)
XMD2A dn vbn d2 vss sg13_lv_nmos w=8u l=0.5u         $ n-finger 2 of 4 (top)
XD2B  d2 vbn vss nelba_nbottom                        $ n-finger 2 of 4 (bottom array)
XMD3A dn vbn d3 vss sg13_lv_nmos w=8u l=0.5u         $ n-finger 3 of 4 (top)
XD3B  d3 vbn vss nelba_nbottom                        $ n-finger 3 of 4 (bottom array)
XMD4A dn vbn d4 vss sg13_lv_nmos w=8u l=0.5u         $ n-finger 4 of 4 (top)
XD4B  d4 vbn vss nelba_nbottom                        $ n-finger 4 of 4 (bottom array)
* The drain-to-gate string carries no DC current, so dn sits within 2 mV of
* vbn. At wake-up the pin's charge from power-down lifts dn, which turns on
* two followers: XMH charges the load gates on vbn from a current-limited
* branch, and XMHP pulls vbp down into vbn. Both turn off as dn falls to vbn.
* The string is kept short because an overshoot of vbn can only drain
* through it: at 8 Mohm one took 40 us at ff, 70 C.
XRHA dn rh1 vss rhigh w=0.5u l=154u b=1              $ 1 of 2 units, 2 Mohm total
XRHB rh1 vbn vss rhigh w=0.5u l=154u b=1             $ 2 of 2
XMHE hd pd vdd vdd sg13_lv_pmos w=0.3u l=4u          $ helper enable and current limit, 1 uA at ss to 2.2 uA at ff; off in pd, blocks the helper's leak
XMH hd dn vbn vss sg13_lv_nmos w=0.3u l=0.13u        $ wake helper, follower dn -> vbn, off at DC; min L and narrow: 0.27 nA leak at ff (0.2 % of ibias)
XMHS hp pd vbp vbp sg13_lv_pmos w=0.3u l=1u          $ off in pd: an off NMOS alone from vbp to vbn leaked 3 nA at ff 70 C
XMHP hp dn vbn vss sg13_lv_nmos w=0.3u l=1u          $ vbp wake helper: the replica loop winds up vgb while vbp is still near vdd
XMPN vbn pd vss vss sg13_lv_nmos w=0.3u l=0.13u      $ vbn to vss in pd; min L: 0.1 nA leak in running at ff

* vbp diode, 2 p-fingers fed by 4 n-fingers
* Both sides are arrays of sixteen of the core's fingers for the same
* reason as the ibias diode: 1.1 % and 1.4 % of f0 at slow before.
XMN1A nb vbn n1 vss sg13_lv_nmos w=8u l=0.5u         $ n-finger 1 of 4 (top), 4 x ibias/4 = ibias into the p diode
XN1B  n1 vbn vss nelba_nbottom                        $ n-finger 1 of 4 (bottom array)
XMN2A nb vbn n2 vss sg13_lv_nmos w=8u l=0.5u         $ n-finger 2 of 4 (top)
XN2B  n2 vbn vss nelba_nbottom                        $ n-finger 2 of 4 (bottom array)
XMN3A nb vbn n3 vss sg13_lv_nmos w=8u l=0.5u         $ n-finger 3 of 4 (top)
XN3B  n3 vbn vss nelba_nbottom                        $ n-finger 3 of 4 (bottom array)
XMN4A nb vbn n4 vss sg13_lv_nmos w=8u l=0.5u         $ n-finger 4 of 4 (top)
XN4B  n4 vbn vss nelba_nbottom                        $ n-finger 4 of 4 (bottom array)
XMNS nb pd vbp vbp sg13_lv_pmos w=2u l=1u            $ opens in pd so the 4 n-fingers (1.2 nA each at ff) see no vdd; well at vbp, 8 mV drop keeps nb at 0.46 V (slow)
XP1  vbp vbp vdd nelba_parray                         $ p-finger 1 of 2 of the diode, so one p-finger carries ibias/2
XP2  vbp vbp vdd nelba_parray                         $ p-finger 2 of 2 of the diode
XMPU vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u      $ vbp to vdd in pd (turns every PMOS tail off)

* divider, vref at 0.8 vdd and vcm at 0.5 vdd
XMDS dtop pd vdd vdd sg13_lv_pmos w=2u l=1u          $ cuts the divider in pd; Ron 8 to 10 kohm (0.1 % of 10 Mohm), 0.17 nA off-leak at ff
XR1 dtop r1 vss rhigh w=0.5u l=154u b=1              $ unit 1 of 10 (1 Mohm), equal units so the ratio is set by matching
XR2 r1 vref vss rhigh w=0.5u l=154u b=1              $ unit 2 of 10, vref tap below it (0.8 vdd)
XR3 vref r3 vss rhigh w=0.5u l=154u b=1              $ unit 3 of 10
XR4 r3 r4 vss rhigh w=0.5u l=154u b=1                $ unit 4 of 10
XR5 r4 vcm vss rhigh w=0.5u l=154u b=1               $ unit 5 of 10, vcm tap below it (0.5 vdd)
XR6 vcm r6 vss rhigh w=0.5u l=154u b=1               $ unit 6 of 10
XR7 r6 r7 vss rhigh w=0.5u l=154u b=1                $ unit 7 of 10
XR8 r7 r8 vss rhigh w=0.5u l=154u b=1                $ unit 8 of 10
XR9 r8 r9 vss rhigh w=0.5u l=154u b=1                $ unit 9 of 10
XR10 r9 vss vss rhigh w=0.5u l=154u b=1              $ unit 10 of 10, also pulls vcm and vref to vss in pd

* replica pair half, source held at vref
XMR1 rsrc vbp vdd vdd sg13_lv_pmos w=1u l=4u          $ p-finger 1 of 2: replica gets 2 x ibias/2 = 100 nA like a pair half
XMR2 rsrc vbp vdd vdd sg13_lv_pmos w=1u l=4u          $ p-finger 2 of 2
XMRB rm vgb rsrc vcm sg13_lv_pmos w=6u l=12u          $ replica pair half, bottom (source side), well at vcm as the input wells
XMRT vss vgb rm vcm sg13_lv_pmos w=16u l=1u          $ replica pair half, top; drain straight to vss: 0 V or 0.4 V drain moves vgb by 20 uV

* replica OTA, symmetric, 1:4 output
XMOH vddo pd vdd vdd sg13_lv_pmos w=1u l=1u          $ OTA header, off in pd so the input and tail NMOS see no supply; 3 mV drop at 175 nA
XMT1A tail vbn t1 vss sg13_lv_nmos w=8u l=0.5u       $ tail n-finger 1 of 4 (top), 100 nA tail: 9 pF of pair gates on vgb
XMT1B t1 vbn vss vss sg13_lv_nmos w=0.3u l=16u       $ tail n-finger 1 of 4 (bottom)
XMT2A tail vbn t2 vss sg13_lv_nmos w=8u l=0.5u       $ tail n-finger 2 of 4 (top)
XMT2B t2 vbn vss vss sg13_lv_nmos w=0.3u l=16u       $ tail n-finger 2 of 4 (bottom)
XMT3A tail vbn t3 vss sg13_lv_nmos w=8u l=0.5u       $ tail n-finger 3 of 4 (top)
XMT3B t3 vbn vss vss sg13_lv_nmos w=0.3u l=16u       $ tail n-finger 3 of 4 (bottom)
XMT4A tail vbn t4 vss sg13_lv_nmos w=8u l=0.5u       $ tail n-finger 4 of 4 (top)
XMT4B t4 vbn vss vss sg13_lv_nmos w=0.3u l=16u       $ tail n-finger 4 of 4 (bottom)
XMIA xa vref tail vss sg13_lv_nmos w=1u l=4u         $ input +, moderate inversion, 4 um2 for offset; NMOS because the inputs sit at 0.8 vdd; W/L 0.25 lowers the tail so the pair stays out of triode at 0.9 V
XMIB xb rsen tail vss sg13_lv_nmos w=1u l=4u         $ input -, matched to XMIA
XMLA xa xa vddo vdd sg13_lv_pmos w=1u l=4u           $ load diode +, p-finger geometry to match the output fingers
XMLB xb xb vddo vdd sg13_lv_pmos w=1u l=4u           $ load diode -, p-finger geometry
XMOA vgb xa vddo vdd sg13_lv_pmos w=4u l=4u ng=4     $ output source, 4 fingers of 1u/4u: 200 nA quiescent, 400 nA slew
XMCB y xb vddo vdd sg13_lv_pmos w=1u l=4u            $ copy of side - into the NMOS mirror, 1 finger
XMYA y y ya vss sg13_lv_nmos w=8u l=0.5u             $ NMOS mirror diode, n-finger geometry (top)
XMYB ya y vss vss sg13_lv_nmos w=0.3u l=16u          $ NMOS mirror diode, n-finger geometry (bottom)
XMOBA vgb y ob vss sg13_lv_nmos w=32u l=0.5u ng=4    $ output sink, 4 n-fingers (top, 8u each)
XMOBB ob y vss vss sg13_lv_nmos w=1.2u l=16u ng=4     $ output sink, 4 n-fingers (bottom, 0.3u each)
XMPG vgb pd vss vss sg13_lv_nmos w=0.3u l=0.13u      $ vgb to vss in pd; min L for low leak, the loop absorbs it
.ends nelba_bias

* ------------------------------------------------------------------------------
* Finger arrays
* ------------------------------------------------------------------------------
* Sixteen unit devices, four strings of four in series, with the W/L of one
* unit and sixteen times its area. Every unit is the core's own geometry.

.subckt nelba_nbottom d g s
XMB11 d   g b11 s sg13_lv_nmos w=0.3u l=16u          $ string 1
XMB12 b11 g b12 s sg13_lv_nmos w=0.3u l=16u
XMB13 b12 g b13 s sg13_lv_nmos w=0.3u l=16u
XMB14 b13 g s   s sg13_lv_nmos w=0.3u l=16u
XMB21 d   g b21 s sg13_lv_nmos w=0.3u l=16u          $ string 2
XMB22 b21 g b22 s sg13_lv_nmos w=0.3u l=16u
XMB23 b22 g b23 s sg13_lv_nmos w=0.3u l=16u
XMB24 b23 g s   s sg13_lv_nmos w=0.3u l=16u
XMB31 d   g b31 s sg13_lv_nmos w=0.3u l=16u          $ string 3
XMB32 b31 g b32 s sg13_lv_nmos w=0.3u l=16u
XMB33 b32 g b33 s sg13_lv_nmos w=0.3u l=16u
XMB34 b33 g s   s sg13_lv_nmos w=0.3u l=16u
XMB41 d   g b41 s sg13_lv_nmos w=0.3u l=16u          $ string 4
XMB42 b41 g b42 s sg13_lv_nmos w=0.3u l=16u
XMB43 b42 g b43 s sg13_lv_nmos w=0.3u l=16u
XMB44 b43 g s   s sg13_lv_nmos w=0.3u l=16u
.ends nelba_nbottom

.subckt nelba_parray d g s
XMP11 d   g p11 s sg13_lv_pmos w=1u l=4u             $ string 1
XMP12 p11 g p12 s sg13_lv_pmos w=1u l=4u
XMP13 p12 g p13 s sg13_lv_pmos w=1u l=4u
XMP14 p13 g s   s sg13_lv_pmos w=1u l=4u
XMP21 d   g p21 s sg13_lv_pmos w=1u l=4u             $ string 2
XMP22 p21 g p22 s sg13_lv_pmos w=1u l=4u
XMP23 p22 g p23 s sg13_lv_pmos w=1u l=4u
XMP24 p23 g s   s sg13_lv_pmos w=1u l=4u
XMP31 d   g p31 s sg13_lv_pmos w=1u l=4u             $ string 3
XMP32 p31 g p32 s sg13_lv_pmos w=1u l=4u
XMP33 p32 g p33 s sg13_lv_pmos w=1u l=4u
XMP34 p33 g s   s sg13_lv_pmos w=1u l=4u
XMP41 d   g p41 s sg13_lv_pmos w=1u l=4u             $ string 4
XMP42 p41 g p42 s sg13_lv_pmos w=1u l=4u
XMP43 p42 g p43 s sg13_lv_pmos w=1u l=4u
XMP44 p43 g s   s sg13_lv_pmos w=1u l=4u
.ends nelba_parray
