* ==============================================================================
* wake_cases.inc : power switch and logic alone, loaded as in the macro
* ==============================================================================
* Included after bench.inc, whose pins drive en, clk and units. The power
* switch's outputs are named wake_* because bench.inc drives the nodes pd,
* hold, u1, u2 and u34 for decks of the core. vcm and the outputs are held
* where the macro would hold them. Four units are selected.

.param units = 4
.param state = 0
.param start = {state}

Vvcm   vcm    0      {vsup / 2}
Vop    outp   vcm    0
Von    outn   vcm    0

Xpwr   en wake_pd wake_u1 vddl rst_n iso logic_hold logic_u2 logic_u34 logic_rdy
+      wake_hold wake_u2 wake_u34 rdy vdd 0                        nelba_pwr
Xctrl  clk rst_n units0 units1 logic_hold logic_u2 logic_u34 logic_rdy vddl 0 nelba_ctrl

* gate loads of the bias block, the core and the four transconductors
Cpd    wake_pd   0   100f
Cu1    wake_u1   0   60f
Cu2    wake_u2   0   60f
Cu34   wake_u34  0   120f
Chold  wake_hold 0   20f
Crdy   rdy       0   20f

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------
* vddl is charged as a previous power-down leaves it, and each stage starts
* holding bit 0 (first stage) or bit 1 (second stage) of state. The nodes are
* the extracted routed block's: the flow names the flip-flops sync[0]$_DFF_PN0_
* and sync[1]$_DFF_PN0_, which the netlist writer and the extraction turn into
* xsync_0___dff_pn0_ and xsync_1___dff_pn0_, and the kit cell's own nets
* follow as _net4 and the like. These decks therefore run on the extracted
* block and not with --schematic.
.ic v(vddl)={vsup}
+   v(xctrl.xsync_0___dff_pn0__net5)={vsup * (start % 2)}
+   v(xctrl.xsync_0___dff_pn0__net2)={vsup * (1 - start % 2)}
+   v(xctrl.xsync_0___dff_pn0__net4)={vsup * (start % 2)}
+   v(xctrl.xsync_0___dff_pn0__net6)={vsup * (1 - start % 2)}
+   v(xctrl.xsync_1___dff_pn0__net5)={vsup * floor(start / 2)}
+   v(xctrl.xsync_1___dff_pn0__net2)={vsup * (1 - floor(start / 2))}
+   v(xctrl.xsync_1___dff_pn0__net4)={vsup * floor(start / 2)}
+   v(xctrl.xsync_1___dff_pn0__net6)={vsup * (1 - floor(start / 2))}
