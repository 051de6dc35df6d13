* ==============================================================================
* nelba_bpf.spice : KHN band-pass core with integrating capacitors
* ==============================================================================

* ------------------------------------------------------------------------------
* Filter core
* ------------------------------------------------------------------------------
* bp (outp, outn) is the band-pass output and lp the low-pass state. The
* common-mode sense inputs sbp and slp are tied to bp and lp by the level
* above; the loop-gain bench breaks them there. Each integrator
* capacitor is two anti-parallel halves of four 4.46 pF cap_cmim, so that the
* bottom plates load both sides of a node alike.

.subckt nelba_bpf inp inn outp outn lpp lpn sbpp sbpn slpp slpn vcm vbp vbn vgb u1 u2 u34 hold pd vdd vss

* transconductors
Xin   inp  inn  outp outn sbpp sbpn vcm vbp vbn vgb u1 u2 u34 vdd vss nelba_gm    $ input
Xdamp outn outp outp outn sbpp sbpn vcm vbp vbn vgb u1 u2 u34 vdd vss nelba_gm    $ damping, Q = 1
Xfb   lpn  lpp  outp outn sbpp sbpn vcm vbp vbn vgb u1 u2 u34 vdd vss nelba_gm    $ feedback from lp
Xint  outp outn lpp  lpn  slpp slpn vcm vbp vbn vgb u1 u2 u34 vdd vss nelba_gm    $ second integrator

* bp capacitor, 35.7 pF
XCb1  outp outn cap_cmim w=54.5u l=54.5u
XCb2  outp outn cap_cmim w=54.5u l=54.5u
XCb3  outn outp cap_cmim w=54.5u l=54.5u
XCb4  outn outp cap_cmim w=54.5u l=54.5u
XCb5  outp outn cap_cmim w=54.5u l=54.5u
XCb6  outp outn cap_cmim w=54.5u l=54.5u
XCb7  outn outp cap_cmim w=54.5u l=54.5u
XCb8  outn outp cap_cmim w=54.5u l=54.5u

* lp capacitor, 35.7 pF
XCl1  lpp  lpn  cap_cmim w=54.5u l=54.5u
XCl2  lpp  lpn  cap_cmim w=54.5u l=54.5u
XCl3  lpn  lpp  cap_cmim w=54.5u l=54.5u
XCl4  lpn  lpp  cap_cmim w=54.5u l=54.5u
XCl5  lpp  lpn  cap_cmim w=54.5u l=54.5u
XCl6  lpp  lpn  cap_cmim w=54.5u l=54.5u
XCl7  lpn  lpp  cap_cmim w=54.5u l=54.5u
XCl8  lpn  lpp  cap_cmim w=54.5u l=54.5u

* hold, each integrator shorted across
* Shorting outp to outn rather than to vcm leaves the common mode to the
* loops, so that the release starts at the level that the loops hold.
XMhin holdb hold vss  vss  sg13_hv_nmos w=0.3u l=0.45u  $ thick oxide: a thin gate at 1.1 V in power-down draws 0.6 nA at ff, 70 C
XMhip holdb hold vdd  vdd  sg13_lv_pmos w=0.3u l=1u
XMhbn outp hold  outn vss  sg13_lv_nmos w=1u   l=0.5u 
XMhbp outp holdb outn vdd  sg13_lv_pmos w=1u   l=0.5u 
XMhln lpp  hold  lpn  vss  sg13_lv_nmos w=1u   l=0.5u 
XMhlp lpp  holdb lpn  vdd  sg13_lv_pmos w=1u   l=0.5u 

* power-down clamps to vss
XMpb1 outp pd vss vss sg13_hv_nmos w=0.5u l=0.45u
XMpb2 outn pd vss vss sg13_hv_nmos w=0.5u l=0.45u
XMpl1 lpp  pd vss vss sg13_hv_nmos w=0.5u l=0.45u
XMpl2 lpn  pd vss vss sg13_hv_nmos w=0.5u l=0.45u

* wire-load estimates
* cap_cmim carries no bottom-plate parasitic, so about 0.1 pF of Metal5 plate
* to substrate a node is added here, with 50 fF of routing.
Cwbp  outp vss 150f
Cwbn  outn vss 150f
Cwlp  lpp  vss 150f
Cwln  lpn  vss 150f

.ends nelba_bpf
