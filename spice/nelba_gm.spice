* ==============================================================================
* nelba_gm.spice : bulk-driven transconductor, four switched units
* ==============================================================================

* ------------------------------------------------------------------------------
* One unit
* ------------------------------------------------------------------------------
* Pair halves and loads are self-cascode composites: one gate line on a narrow,
* long source-side device and a wide, short drain-side device. A plain kit
* NMOS has an Early voltage of about 2.5 V at 100 nA whatever its length, which
* would add about 30% damping at bp; the composites bring the output
* conductance of a unit to about 2 nS a side.
* The series switches open tail, drains, loads and DDA slice of an unused
* unit; the gate lines vbp, vbn, vgb and cm stay connected.

.subckt nelba_gm_unit inp inn outp outn senp senn vcm vbp vbn vgb cm on onb vdd vss

* tail, 4 p-fingers of 50 nA
XMts   tsw  onb  vdd  vdd  sg13_lv_pmos w=1u    l=0.5u             $ switch
XMt    src  vbp  tsw  vdd  sg13_lv_pmos w=4u    l=4u     ng=4      $ 200 nA, four fingers of the bias unit

* pair, each half in its own well
XM1b   m1   vgb  src  inp  sg13_lv_pmos w=6u    l=12u               $ W/L 0.5: moderate inversion; area for flicker
XM1t   d1   vgb  m1   inp  sg13_lv_pmos w=16u   l=1u               $ wide cascode half, 0.5 nS output
XM2b   m2   vgb  src  inn  sg13_lv_pmos w=6u    l=12u
XM2t   d2   vgb  m2   inn  sg13_lv_pmos w=16u   l=1u

* drain switches
XMsn1  d1   on   outn vss  sg13_lv_nmos w=1u    l=0.5u             $ transmission gate at vcm
XMsp1  d1   onb  outn vdd  sg13_lv_pmos w=1u    l=0.5u 
XMsn2  d2   on   outp vss  sg13_lv_nmos w=1u    l=0.5u 
XMsp2  d2   onb  outp vdd  sg13_lv_pmos w=1u    l=0.5u 

* loads, 3 fixed n-fingers and 1 controlled n-finger a side
XMfpt  outp vbn  fpm  vss  sg13_lv_nmos w=24u   l=0.5u   ng=3      $ 75 nA fixed, composite top
XMfpb  fpm  vbn  lsp  vss  sg13_lv_nmos w=0.9u  l=16u    ng=3      $ long bottom, flicker area; 0.35 V needed
XMcpt  outp cm   cpm  vss  sg13_lv_nmos w=8u    l=0.5u             $ 25 nA under common-mode control
XMcpb  cpm  cm   lsp  vss  sg13_lv_nmos w=0.3u  l=16u
XMlsp  lsp  on   vss  vss  sg13_hv_nmos w=1u    l=0.45u            $ thin oxide leaks 3 nA at ff, 70 C
XMfnt  outn vbn  fnm  vss  sg13_lv_nmos w=24u   l=0.5u   ng=3
XMfnb  fnm  vbn  lsn  vss  sg13_lv_nmos w=0.9u  l=16u    ng=3
XMcnt  outn cm   cnm  vss  sg13_lv_nmos w=8u    l=0.5u
XMcnb  cnm  cm   lsn  vss  sg13_lv_nmos w=0.3u  l=16u
XMlsn  lsn  on   vss  vss  sg13_hv_nmos w=1u    l=0.45u

* DDA slice, two pairs comparing each sensed output with vcm
XMap   dx   senp ta   vss  sg13_lv_nmos w=1u    l=2u               $ 6 nA a device, weak inversion
XMar   vdd  vcm  ta   vss  sg13_lv_nmos w=1u    l=2u
XMbn   dx   senn tb   vss  sg13_lv_nmos w=1u    l=2u
XMbr   vdd  vcm  tb   vss  sg13_lv_nmos w=1u    l=2u
XMtat  ta   vbn  ta1  vss  sg13_lv_nmos w=8u    l=0.5u             $ two n-fingers stacked, about 12.5 nA
XMtab  ta1  vbn  ta2  vss  sg13_lv_nmos w=0.3u  l=16u
XMtat2 ta2  vbn  ta3  vss  sg13_lv_nmos w=8u    l=0.5u
XMtab2 ta3  vbn  dsw  vss  sg13_lv_nmos w=0.3u  l=16u
XMtbt  tb   vbn  tb1  vss  sg13_lv_nmos w=8u    l=0.5u
XMtbb  tb1  vbn  tb2  vss  sg13_lv_nmos w=0.3u  l=16u
XMtbt2 tb2  vbn  tb3  vss  sg13_lv_nmos w=8u    l=0.5u
XMtbb2 tb3  vbn  dsw  vss  sg13_lv_nmos w=0.3u  l=16u
XMdsw  dsw  on   vss  vss  sg13_hv_nmos w=1u    l=0.45u            $ switch
XMx    dx   dx   vdd  vdd  sg13_lv_pmos w=1u    l=2u               $ mirror diode, 12.5 nA
XMxo   cm   dx   vdd  vdd  sg13_lv_pmos w=2u    l=2u     ng=2      $ twice into the line, 25 nA
XMxu   dx   on   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.5u             $ off slice: mirror held off, no leak into cm

* line diode, one n-finger matching the controlled loads
XMlt   cm   cm   lm   vss  sg13_lv_nmos w=8u    l=0.5u
XMlb   lm   cm   lsw  vss  sg13_lv_nmos w=0.3u  l=16u
XMlsw  lsw  on   vss  vss  sg13_hv_nmos w=1u    l=0.45u            $ switch

.ends nelba_gm_unit

* ------------------------------------------------------------------------------
* Transconductor
* ------------------------------------------------------------------------------
* Every unit has the same series switches, so the unit steps stay exact
* ratios. u1 is low only in power-down, so unit 1 opens then as the others do.
* senp and senn are the DDA inputs, tied to outp and outn by the level above;
* they are separate so that the common-mode loop can be broken at a gate for
* its loop-gain bench.

.subckt nelba_gm inp inn outp outn senp senn vcm vbp vbn vgb u1 u2 u34 vdd vss

* select inverters
XMi1n  u1b  u1   vss  vss  sg13_hv_nmos w=0.3u  l=0.45u   $ thick oxide: held off in power-down, a thin-oxide one leaks 3.2 nA at ff, 70 C
XMi1p  u1b  u1   vdd  vdd  sg13_lv_pmos w=0.3u  l=1u
XMi2n  u2b  u2   vss  vss  sg13_hv_nmos w=0.3u  l=0.45u
XMi2p  u2b  u2   vdd  vdd  sg13_lv_pmos w=0.3u  l=1u   
XMi3n  u34b u34  vss  vss  sg13_hv_nmos w=0.3u  l=0.45u
XMi3p  u34b u34  vdd  vdd  sg13_lv_pmos w=0.3u  l=1u   

* units
X1 inp inn outp outn senp senn vcm vbp vbn vgb cm u1  u1b  vdd vss nelba_gm_unit
X2 inp inn outp outn senp senn vcm vbp vbn vgb cm u2  u2b  vdd vss nelba_gm_unit
X3 inp inn outp outn senp senn vcm vbp vbn vgb cm u34 u34b vdd vss nelba_gm_unit
X4 inp inn outp outn senp senn vcm vbp vbn vgb cm u34 u34b vdd vss nelba_gm_unit

.ends nelba_gm
