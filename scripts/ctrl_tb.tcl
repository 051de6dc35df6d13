# ==============================================================================
# ctrl_tb.tcl : Verilator run of the logic bench around the model
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build ctrl_tb]}]
file mkdir $work

source [file join $root scripts runs.tcl]
set sources [list $root/models/nelba_bpf.sv $root/logic/nelba_ctrl.sv $root/tests/logic/ctrl_tb.sv]

# A compile error, a fatal or a missing count is a fail, never zero failures.
if {[catch {verilator_build ctrl_tb $sources $work/obj $work/verilator.log} binary]} {
    catch {puts [exec tail -20 $work/verilator.log]}
    puts stderr "ctrl_tb: the bench did not compile: $binary"
    exit 1
}
if {[catch {verilator_run $binary $work/ctrl_tb.log 600} log]} {
    catch {puts [exec tail -20 $work/ctrl_tb.log]}
    puts stderr "ctrl_tb: the bench stopped: $log"
    exit 1
}
puts -nonewline $log
if {![regexp -line {^failures = (\d+)$} $log -> count]} {
    puts stderr "ctrl_tb: the bench printed no failure count"
    exit 1
}
