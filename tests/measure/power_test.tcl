# ==============================================================================
# power_test.tcl : known answers for the active power of power.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench power]
set control [splice::control $bench]
set supply  ".param vsup = 1.2\n[splice::elements [splice::bench bench.inc] Vdd]"

# ------------------------------------------------------------------------------
# Macro stand-in
# ------------------------------------------------------------------------------
# The macro draws 10 uA while waking up, to 380 us, then a 4 uA square wave
# of 20 us period, 2 uA on average over the 400 to 600 us window.

proc standin {{source Vdd} {selected 4} {requested 4}} {
    lassign [splice::selects $selected $requested] selects count
    set netlist ".subckt nelba_top inp inn outp outn vcm ibias en clk units0 units1 rdy vdd vss\n"
    append netlist "Iwake vdd vss pwl(0 10u 380u 10u 381u 0)\n"
    append netlist "Irun vdd vss pulse(0 4u 381u 1n 1n 9.999u 20u)\n"
    append netlist "Vrdy rdy vss 1.2\n"
    append netlist $selects
    append netlist ".ends nelba_top\n"
    append netlist [splice::elements $::bench Xdut]
    return "$netlist$count[string map [list "Vdd " "$source "] $::supply]"
}

set run [splice::run "* power, square wave" [standin] $control]
set figures [splice::figures $run]
splice::near "power square wave i_avg_ua"    $figures i_avg_ua 2.0 0.002
splice::near "power square wave p_active_uw" $figures p_active_uw 2.4 0.003
splice::near "power square wave units_selected" $figures units_selected 4 0

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
# The supply under another name leaves no i(vdd) to integrate.

set run [splice::run "* power, supply renamed" [standin Vsupply] $control]
splice::refused "power no Vdd i_avg_ua" [splice::figures $run] $run i_avg_ua "no such vector as 'i(vdd)'"

# Three units asked for and four selected, or the other way round
foreach {selected requested} {4 3  3 4} {
    set run [splice::run "* power, $selected selected for $requested" [standin Vdd $selected $requested] $control]
    splice::missing "power $selected for $requested p_active_uw" [splice::figures $run] p_active_uw units_selected
}

splice::summary power
