* ==============================================================================
* nelba_top.spice : Nelba band-pass macro, core with bias and logic
* ==============================================================================

.subckt nelba_top inp inn outp outn vcm ibias en clk units0 units1 rdy vdd vss

* power domain and logic on vddl
Xpwr  en pd u1 vddl rst_n iso logic_hold logic_u2 logic_u34 logic_rdy
+     hold u2 u34 rdy vdd vss                                             nelba_pwr
Xctrl clk rst_n units0 units1 logic_hold logic_u2 logic_u34 logic_rdy
+     vddl vss                                                            nelba_ctrl

* analog
Xbias ibias pd vbp vbn vgb vcm rsrc rsrc vdd vss                          nelba_bias
Xcore inp inn outp outn lpp lpn outp outn lpp lpn vcm vbp vbn vgb u1 u2 u34
+     hold pd vdd vss                                                     nelba_bpf

.ends nelba_top
