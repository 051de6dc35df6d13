* ==============================================================================
* nelba_top.spice : Nelba band-pass macro, core with bias and logic
* ==============================================================================

.subckt nelba_top inp inn outp outn vcm ibias en clk units0 units1 rdy vdd vss

Xctrl clk en units0 units1 pd hold u2 u34 rdy vdd vss                    nelba_ctrl
Xbias ibias pd vbp vbn vgb vcm vdd vss                                    nelba_bias
Xcore inp inn outp outn lpp lpn outp outn lpp lpn vcm vbp vbn vgb u2 u34
+     hold pd vdd vss                                                     nelba_bpf

.ends nelba_top
