# ==============================================================================
# wake_test.tcl : known answers for the settling times of wake.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench wake]
set control [splice::control $bench]
set probes  "[splice::elements $bench Xdut][splice::bsources $bench]"
set supply  ".param vsup = 1.2\n[splice::elements [splice::bench bench.inc] Vdd]"

# Misses of the bench's own measurement

# ------------------------------------------------------------------------------
# Macro stand-in
# ------------------------------------------------------------------------------
# en rises at 50 us (t_en 50.0005 us). From then on, with @ the time since
# the edge, every level settles exponentially with a time constant of its
# own. The outputs carry a 1 kHz differential tone that the common mode
# must cancel. Glitches are trapezoids added after settling.

set edge 50u
set wave [dict create \
    ocm  "0.603 * (1 - exp(-@ / 15u))" \
    vcm  "0.6 * (1 - exp(-@ / 5u))" \
    vbp  "0.7 + 0.5 * exp(-@ / 8u)" \
    vbn  "0.35 * (1 - exp(-@ / 6u))" \
    vgb  "0.45 * (1 - exp(-@ / 11u))" \
    vddl "1.2 * (1 - exp(-@ / 1.5u))"]
set settled [dict create \
    t_wake_us  [expr {15 * log(0.603 / 0.01)}] \
    t_vbp_us   [expr {8 * log(0.5 / 0.007)}] \
    t_vbn_us   [expr {6 * log(100)}] \
    t_vgb_us   [expr {11 * log(100)}] \
    t_rst_us   2.0 \
    t_vddl_us  [expr {1.5 * log(100)}] \
    t_rdy_us   61.04 \
    ocm_end_v  0.603 \
    ocm_vcm_mv 3.0]

proc standin {wave {glitches {}} {drop {}} {selected 4} {requested 4}} {
    lassign [splice::selects $selected $requested] selects count
    set netlist ".subckt nelba_top inp inn outp outn vcm ibias en clk units0 units1 rdy vdd vss\n"
    foreach node {ocm vbp} {
        set glitch [expr {[dict exists $glitches $node] ? [dict get $glitches $node] : "0 0"}]
        append netlist "Vg$node g$node vss pwl($glitch)\n"
    }
    dict for {node expression} $wave {
        if {$node in $drop} {
            continue
        }
        set expression [string map [list @ "max(time - $::edge, 0)"] $expression]
        if {$node in {ocm vbp}} {
            append expression " + v(g$node)"
        }
        append netlist "B$node $node vss V = $expression\n"
    }
    append netlist "Bop outp vss V = v(ocm) + 0.05 * sin(2 * pi * 1k * time)\n"
    append netlist "Bon outn vss V = v(ocm) - 0.05 * sin(2 * pi * 1k * time)\n"
    append netlist "Vrst rst_n vss pwl(0 0 52u 0 52.001u 1.2)\n"
    append netlist "Vrdy rdy vss pwl(0 0 111.04u 0 111.041u 1.2)\n"
    append netlist $selects
    append netlist ".ends nelba_top\n"
    append netlist "Ven en 0 pwl(0 0 50u 0 50.001u 1.2)\n"
    return "$netlist$count$::supply\n$::probes"
}

proc check {case figures expected} {
    dict for {name value} $expected {
        splice::near "wake $case $name" $figures $name $value [expr {$name eq "ocm_end_v" ? 1e-4 : 0.05}]
    }
}

# ------------------------------------------------------------------------------
# Exponential settling
# ------------------------------------------------------------------------------

set run [splice::run "* wake, settling" [standin $wave] $control]
check settling [splice::figures $run] $settled
splice::near "wake settling units_selected" [splice::figures $run] units_selected 4 0

# ------------------------------------------------------------------------------
# Last exit after a glitch
# ------------------------------------------------------------------------------
# A 30 mV glitch on ocm falling from 230 to 240 us leaves the 10 mV band at
# 236.667 us. A 14 mV glitch on vbp (2 %) falling from 330 to 340 us leaves
# the 1 % band at 335 us.

set glitches {
    ocm "0 0 200u 0 210u 0.03 230u 0.03 240u 0"
    vbp "0 0 300u 0 310u 0.014 330u 0.014 340u 0"
}
set run [splice::run "* wake, glitches" [standin $wave $glitches] $control]
check glitch [splice::figures $run] [dict merge $settled [dict create \
    t_wake_us [expr {236.6667 - 50.0005}] \
    t_vbp_us  [expr {335.0 - 50.0005}]]]

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set stuck [dict replace $wave ocm 0.603]
set run [splice::run "* wake, ocm stuck" [standin $stuck] $control]
splice::missing "wake never leaves t_wake_us" [splice::figures $run] t_wake_us t_en

set ramp [dict replace $wave ocm "0.3 + 500 * @"]
set run [splice::run "* wake, ocm ramp" [standin $ramp] $control]
splice::missing "wake never settles t_wake_us" [splice::figures $run] t_wake_us t_en

set run [splice::run "* wake, no vddl" [standin $wave {} vddl] $control]
splice::missing "wake missing vddl t_vddl_us" [splice::figures $run] t_vddl_us t_en

foreach {selected requested} {4 3  3 4  1 2} {
    set run [splice::run "* wake, $selected selected for $requested" [standin $wave {} {} $selected $requested] $control]
    splice::missing "wake $selected for $requested t_wake_us" [splice::figures $run] t_wake_us units_selected
}

splice::summary wake
