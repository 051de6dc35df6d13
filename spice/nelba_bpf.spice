* ==============================================================================
* nelba_bpf.spice : KHN band-pass core with integrating capacitors
* ==============================================================================

* ------------------------------------------------------------------------------
* Filter core
* ------------------------------------------------------------------------------
* bp (outp, outn) is the band-pass output and lp the low-pass state. The
* common-mode sense inputs sbp and slp are tied to bp and lp by the level
* above; the loop-gain bench breaks them there. Each integrator capacitor is
* a drawn nelba_cint. The routing between the leaves is estimated by the
* benches and extracted with the whole macro, so that this cell holds only
* devices that its layout draws.

.subckt nelba_bpf inp inn outp outn lpp lpn sbpp sbpn slpp slpn vcm vbp vbn vgb u1 u2 u34 hold pd vdd vss

* transconductors
Xin   inp  inn  outp outn sbpp sbpn vcm vbp vbn vgb u1 u2 u34 vdd vss nelba_gm    $ input
Xdamp outn outp outp outn sbpp sbpn vcm vbp vbn vgb u1 u2 u34 vdd vss nelba_gm    $ damping, Q = 1
Xfb   lpn  lpp  outp outn sbpp sbpn vcm vbp vbn vgb u1 u2 u34 vdd vss nelba_gm    $ feedback from lp
Xint  outp outn lpp  lpn  slpp slpn vcm vbp vbn vgb u1 u2 u34 vdd vss nelba_gm    $ second integrator

* integrating capacitors
Xcbp  outp outn vss  nelba_cint                                             $ bp
Xclp  lpp  lpn  vss  nelba_cint                                             $ lp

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

.ends nelba_bpf
