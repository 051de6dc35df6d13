# ==============================================================================
# step_test.tcl : known answers for the unit-step figures of step.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench step]
set control [splice::control $bench]
set probes  "[splice::elements $bench Xdut][splice::bsources $bench]"

# Misses of the bench's own measurement

# ------------------------------------------------------------------------------
# Macro stand-in
# ------------------------------------------------------------------------------
# Each level is a base plus kicks {time peak tau}. A kick rises over 1 us,
# holds its peak for 5 us, so that the maximum is sampled exactly, and then
# decays exponentially. It leaves a 10 mV band 6 us + tau ln(peak / 10 mV)
# after its start. The damping node is only saved by the bench.

proc kicks {base list} {
    set terms [list $base]
    foreach {start peak tau} $list {
        set since "(time - $start)"
        lappend terms "$peak * (time < $start ? 0 : time < $start + 1u ? $since / 1u\
            : time < $start + 6u ? 1 : exp(-($since - 6u) / $tau))"
    }
    return [join $terms " + "]
}

# Unit counts before 300 us and after the steps at 300, 500, 650 and 800 us,
# as pwl points of u2, u34 and the include's count node
proc schedule {counts} {
    set pwl [dict create u2 "" u34 "" count ""]
    set previous ""
    foreach n $counts time {0 300e-6 500e-6 650e-6 800e-6} {
        set levels [dict create u2 [expr {$n in {2 4} ? 1.2 : 0}] u34 [expr {$n in {3 4} ? 1.2 : 0}] count $n]
        dict for {node level} $levels {
            if {$previous ne ""} {
                dict append pwl $node " $time [dict get $previous $node] [expr {$time + 1e-9}]"
            } else {
                dict append pwl $node " 0"
            }
            dict append pwl $node " $level"
        }
        set previous $levels
    }
    return [list [dict get $pwl u2] [dict get $pwl u34] [dict get $pwl count]]
}

proc standin {ocm vbp vbn {drop {}} {selected {1 4 1 2 4}} {requested {1 4 1 2 4}}} {
    lassign [schedule $selected] pwl2 pwl34
    lassign [schedule $requested] - - pwlc
    set netlist ".subckt nelba_damp vss\nVcm cm vss 0.3\n.ends nelba_damp\n"
    append netlist ".subckt nelba_core vss\nXdamp vss nelba_damp\n.ends nelba_core\n"
    append netlist ".subckt nelba_top inp inn outp outn vcm ibias en clk units0 units1 rdy vdd vss\n"
    append netlist "Xcore vss nelba_core\n"
    append netlist "Bocm ocm vss V = [kicks 0.6 $ocm]\n"
    append netlist "Bop outp vss V = v(ocm) + 0.05 * sin(2 * pi * 1k * time)\n"
    append netlist "Bon outn vss V = v(ocm) - 0.05 * sin(2 * pi * 1k * time)\n"
    foreach {node base list} [list vbp 0.7 $vbp vbn 0.35 $vbn vgb 0.45 {}] {
        if {$node ni $drop} {
            append netlist "B$node $node vss V = [kicks $base $list]\n"
        }
    }
    append netlist "Vsel2 u2 vss pwl($pwl2)\nVsel34 u34 vss pwl($pwl34)\n"
    append netlist ".ends nelba_top\n"
    append netlist "Vcount count 0 pwl($pwlc)\nRcount count 0 1meg\nVdd vdd 0 1.2\n"
    return "$netlist$::probes"
}

# tau as written in the kick, in us
proc settle {peak tau} {
    return [expr {6 + [string trimright $tau u] * log(abs($peak) / 0.01)}]
}

# ------------------------------------------------------------------------------
# Largest step first, then last and of the other sign
# ------------------------------------------------------------------------------
# The 650 us step (4 to 1 units, then 2) enters only the vbp and vbn figures.

foreach {order ocm vbp vbn} {
    first {300u 0.05 10u  500u -0.03 15u  650u 0.04 10u  800u 0.02 25u}
          {300u 0.005 10u  650u -0.008 10u}
          {500u 0.003 10u  800u -0.006 10u}
    last  {300u 0.02 25u  500u 0.03 15u  650u -0.04 10u  800u -0.05 10u}
          {300u 0.008 10u  650u -0.005 10u}
          {500u -0.006 10u  800u 0.003 10u}
} {
    set run [splice::run "* step, largest $order" [standin $ocm $vbp $vbn] $control]
    set figures [splice::figures $run]
    lassign $ocm - peak_a tau_a - peak_b tau_b - - - - peak_c tau_c
    splice::near "step largest $order ocm_step_mv"    $figures ocm_step_mv 50.0 0.01
    splice::near "step largest $order settle_1to4_us" $figures settle_1to4_us [settle $peak_a $tau_a] 0.05
    splice::near "step largest $order settle_4to1_us" $figures settle_4to1_us [settle $peak_b $tau_b] 0.05
    splice::near "step largest $order settle_2to4_us" $figures settle_2to4_us [settle $peak_c $tau_c] 0.05
    splice::near "step largest $order vbp_step_mv"    $figures vbp_step_mv 8.0 0.01
    splice::near "step largest $order vbn_step_mv"    $figures vbn_step_mv 6.0 0.01
    splice::near "step largest $order units_b"        $figures units_b 1 0
}

# ------------------------------------------------------------------------------
# A step that never leaves the band
# ------------------------------------------------------------------------------
# A 5 mV kick at 300 us takes the bench's branch that sets t_a to the step.

set ocm {300u 0.005 10u  500u -0.03 15u  800u 0.02 25u}
set run [splice::run "* step, inside the band" [standin $ocm {} {}] $control]
set figures [splice::figures $run]
splice::near "step inside band settle_1to4_us" $figures settle_1to4_us 0.0 1e-9
splice::near "step inside band settle_4to1_us" $figures settle_4to1_us [settle -0.03 15] 0.05
splice::near "step inside band ocm_step_mv"    $figures ocm_step_mv 30.0 0.01
splice::near "step inside band vbp_step_mv"    $figures vbp_step_mv 0.0 1e-6

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set ramp "[kicks 0.6 {300u 0.05 10u}] + (time > 500u ? 200 * (min(time, 650u) - 500u) : 0)"
set netlist [string map [list "V = [kicks 0.6 {300u 0.05 10u}]" "V = $ramp"] [standin {300u 0.05 10u} {} {}]]
set run [splice::run "* step, ramp" $netlist $control]
splice::missing "step never settles settle_4to1_us" [splice::figures $run] settle_4to1_us ocm_e_b

set run [splice::run "* step, no vbn" [standin $ocm {} {} vbn] $control]
splice::missing "step missing vbn vbn_step_mv" [splice::figures $run] vbn_step_mv ocm_a

# A count that the selects do not follow
foreach {case selected} {"three for four" {1 3 1 2 4}  "four for two" {1 4 1 4 4}} {
    set run [splice::run "* step, $case" [standin $ocm {} {} {} $selected] $control]
    splice::missing "step $case settle_1to4_us" [splice::figures $run] settle_1to4_us units_0
}

splice::summary step
