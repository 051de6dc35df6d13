# ==============================================================================
# ctrl_reset.tcl : Icarus reset test of the logic, RTL and gates
# ==============================================================================

set root  [file dirname [file dirname [file normalize [info script]]]]
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set work  [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build ctrl_reset]}]
file mkdir $work

# The gate view is the flow's final netlist (build/logic/nelba_ctrl.v, written
# by logic/netlist.tcl), with its clock tree, port buffers and hold repair.
# Both views must report; a missing count, a compile error or a fatal is a fail.
set views [list \
    rtl   [list $root/logic/nelba_ctrl.sv] \
    gates [list $root/build/logic/nelba_ctrl.v $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]]

set worst 0
foreach {view sources} $views {
    set image [file join $work $view.vvp]
    # The kit's cell models draw harmless 'sorry' notes from Icarus.
    if {[catch {exec iverilog -g2012 -o $image {*}$sources $root/tests/logic/ctrl_reset_tb.sv} message options]
            && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        puts $message
        puts stderr "ctrl_reset: $view did not compile"
        exit 1
    }
    if {[catch {exec vvp -n $image} log]} {
        puts $log
        puts stderr "ctrl_reset: $view failed"
        exit 1
    }
    if {![regexp {unknown_outputs = (\d+)} $log -> count]} {
        puts stderr "ctrl_reset: $view printed no count"
        exit 1
    }
    puts "unknown_outputs_$view = $count"
    set worst [expr {max($worst, $count)}]
}
puts "unknown_outputs = $worst"
