# ==============================================================================
# cmfb_test.tcl : known answers for the loop margins of cmfb.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench cmfb]
set control [splice::control $bench]
set breaks  [splice::elements $bench Vibp Vibn Vilp Viln]

# Misses of the bench's own measurement

# ------------------------------------------------------------------------------
# Loop stand-in
# ------------------------------------------------------------------------------
# Each side senses its break gate and drives its output through the
# inverting two-pole loop {gain f1 f2}, so the common-mode loop gain that
# the bench reads is gain / ((1 + s / w1) (1 + s / w2)).

proc standin {bp lp {selected 1} {requested 1}} {
    lassign [splice::selects $selected $requested 0] selects count
    set netlist "$selects${count}Vdd vdd 0 1.2\n"
    foreach {sense out} {sbpp outp sbpn outn} {
        append netlist [splice::twopole $out $sense $out {*}$bp]
    }
    foreach {sense out} {slpp lpp slpn lpn} {
        append netlist [splice::twopole $out $sense $out {*}$lp]
    }
    return $netlist
}

# ------------------------------------------------------------------------------
# Worse node in both orders
# ------------------------------------------------------------------------------

set weak   {1000 1e3 400e3}
set strong {300 2e3 5e6}
lassign [splice::margin {*}$weak]   fu_weak pm_weak
lassign [splice::margin {*}$strong] fu_strong pm_strong

foreach {worse bp lp pm_bp fu_bp pm_lp fu_lp} [list \
    bp $weak $strong $pm_weak $fu_weak $pm_strong $fu_strong \
    lp $strong $weak $pm_strong $fu_strong $pm_weak $fu_weak] {
    set run [splice::run "* cmfb, $worse worse" "[standin $bp $lp]$breaks" $control]
    set figures [splice::figures $run]
    splice::near "cmfb $worse worse fu_bp_hz"  $figures fu_bp_hz $fu_bp [expr {0.01 * $fu_bp}]
    splice::near "cmfb $worse worse fu_lp_hz"  $figures fu_lp_hz $fu_lp [expr {0.01 * $fu_lp}]
    splice::near "cmfb $worse worse t0_bp_db"  $figures t0_bp_db [expr {20 * log10([lindex $bp 0])}] 0.05
    splice::near "cmfb $worse worse pm_bp_deg" $figures pm_bp_deg $pm_bp 0.3
    splice::near "cmfb $worse worse pm_lp_deg" $figures pm_lp_deg $pm_lp 0.3
    splice::near "cmfb $worse worse pm_deg"    $figures pm_deg [expr {min($pm_bp, $pm_lp)}] 0.3
    splice::says "cmfb $worse worse named" $run "worse node: $worse"
    splice::near "cmfb $worse worse units_selected" $figures units_selected 1 0
}

# ------------------------------------------------------------------------------
# Loops that never cross 0 dB
# ------------------------------------------------------------------------------

set low {0.5 1e3 400e3}

set run [splice::run "* cmfb, bp below 0 dB" "[standin $low $strong]$breaks" $control]
set figures [splice::figures $run]
splice::missing "cmfb bp never crosses pm_bp_deg" $figures pm_bp_deg t0_bp_db
splice::missing "cmfb bp never crosses pm_deg"    $figures pm_deg pm_lp_deg

set run [splice::run "* cmfb, lp below 0 dB" "[standin $strong $low]$breaks" $control]
set figures [splice::figures $run]
splice::missing "cmfb lp never crosses pm_lp_deg" $figures pm_lp_deg t0_lp_db
splice::missing "cmfb lp never crosses pm_deg"    $figures pm_deg pm_bp_deg

# Selects that do not give the requested count
foreach {selected requested} {4 3  3 4  1 2} {
    set run [splice::run "* cmfb, $selected selected for $requested" "[standin $weak $strong $selected $requested]$breaks" $control]
    splice::missing "cmfb $selected for $requested pm_deg" [splice::figures $run] pm_deg units_selected
}

splice::summary cmfb
