# ==============================================================================
# ctrl_tb.tcl : Verilator run of the logic bench around the model
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build ctrl_tb]}]
file mkdir $work

set objects [file join $work obj]
set sources [list $root/models/nelba_bpf.sv $root/logic/nelba_ctrl.sv $root/tests/logic/ctrl_tb.sv]
file delete -force $objects

# A compile error, a fatal or a missing count is a fail, never zero failures.
if {[catch {exec -ignorestderr verilator --binary --timing -Wno-fatal -j 1 --build-jobs 1 \
        --top-module ctrl_tb -Mdir $objects {*}$sources >& $work/verilator.log}]} {
    puts [exec tail -20 $work/verilator.log]
    puts stderr "ctrl_tb: the bench did not compile"
    exit 1
}
if {[catch {exec -ignorestderr timeout 600 $objects/Vctrl_tb >& $work/ctrl_tb.log}]} {
    puts [exec tail -20 $work/ctrl_tb.log]
    puts stderr "ctrl_tb: the bench stopped"
    exit 1
}
set channel [open $work/ctrl_tb.log r]
set log [read $channel]
close $channel
puts -nonewline $log
if {![regexp -line {^failures = (\d+)$} $log -> count]} {
    puts stderr "ctrl_tb: the bench printed no failure count"
    exit 1
}
