* ==============================================================================
* nelba_ch4.spice : fourth-order channel of two band-pass sections
* ==============================================================================

* The first section drives the second directly, so the second section's input
* wells sit at the first section's output common mode. Both sections share
* the bias lines, the power domain, the logic and the unit code.

.subckt nelba_ch4 inp inn outp outn vcm ibias en clk units0 units1 rdy vdd vss

* power domain and logic on vddl
Xpwr   en pd u1 vddl rst_n iso logic_hold logic_u2 logic_u34 logic_rdy
+      hold u2 u34 rdy vdd vss                                            nelba_pwr
Xctrl  clk rst_n units0 units1 logic_hold logic_u2 logic_u34 logic_rdy
+      vddl vss                                                           nelba_ctrl

* shared bias
Xbias  ibias pd vbp vbn vgb vcm rsrc rsrc vdd vss                         nelba_bias

* sections
Xcore1 inp inn midp midn lp1p lp1n midp midn lp1p lp1n vcm vbp vbn vgb u1 u2 u34
+      hold pd vdd vss                                                    nelba_bpf
Xcore2 midp midn outp outn lp2p lp2n outp outn lp2p lp2n vcm vbp vbn vgb u1 u2 u34
+      hold pd vdd vss                                                    nelba_bpf

.ends nelba_ch4
