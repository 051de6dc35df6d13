# ==============================================================================
# ac_top.tcl : whole macro's ac bench from its running state
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts runs.tcl]
source [file join $root scripts model_lib.tcl]
source [file join $root scripts ac_top_lib.tcl]

set work [model::signoff_work ac_top]
model::prepare_ngspice $work
cd $work

proc fail {message} {
    puts stderr "ac_top: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# State after the wake-up
# ------------------------------------------------------------------------------

model::write_deck $work/state.sp $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
    [read_text [file join $root benches ac_top_state.sp]] $root {}
if {[catch {model::run_ngspice $work $work/state.sp} message]} {
    fail $message
}

# The last row of the transient holds every node's voltage. The logic's
# nodes, those of the deck's instance Xdut and the macro's instance Xctrl,
# are held at those voltages in the ac run.
if {[catch {ac_top::held_sources [ac_top::last_row $work/state.txt] xdut.xctrl} held]} {
    fail $held
}
if {[llength $held] < 10} {
    fail "state.txt gave [llength $held] logic nodes"
}
write_text $work/held.inc "* written by scripts/ac_top.tcl from state.txt\n[join $held \n]\n"

# ------------------------------------------------------------------------------
# Small-signal response
# ------------------------------------------------------------------------------

model::write_deck $work/ac.sp $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
    [read_text [file join $root benches ac_top.sp]] $root {}
if {[catch {model::run_ngspice $work $work/ac.sp} log]} {
    fail $log
}
foreach name {ready f0_1u_hz gpk_1u_db q_1u} {
    if {![regexp -line "^$name\\s+=\\s+(\[-0-9.eE+\]+)" $log -> value]} {
        fail "the ac deck printed no $name, see $work/ac.log"
    }
    puts "$name = $value"
}

# The holding sources may only choose the state: each must carry under 1 nA.
if {[catch {ac_top::held_current [ac_top::last_row $work/held.txt]} worst]} {
    fail $worst
}
puts [format "held_current_pa = %.3f" [expr {$worst * 1e12}]]
if {$worst > 1e-9} {
    fail "the logic's holding sources carry up to [format %.3g $worst] A, so the held state is not the circuit's own"
}
