# ==============================================================================
# cint_test.tcl : known answers for the capacitances of cint.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench cint]
set control [splice::control $bench]
set ports   [splice::elements $bench Vdp Van1 Vas1 Xp Vdn Vap2 Vas2 Xn]

# ------------------------------------------------------------------------------
# Capacitor stand-in
# ------------------------------------------------------------------------------
# Each plate reaches the other through its own copy on an ideal VCVS, which
# returns its current to ground and not to a port. So the capacitance seen
# from p is cpn and that seen from n is cnp, and a figure that read the
# other ammeter would show. cp and cn go from each plate to vss, in fF.

proc standin {cpn cnp cp cn} {
    set netlist ".subckt nelba_cint p n vss\n"
    append netlist "Ecopyp copyp 0 p vss 1\nCpn copyp n ${cpn}p\n"
    append netlist "Ecopyn copyn 0 n vss 1\nCnp copyn p ${cnp}p\n"
    foreach {plate value} [list p $cp n $cn] {
        if {$value != 0} {
            append netlist "C${plate}vss $plate vss ${value}f\n"
        }
    }
    append netlist ".ends nelba_cint\n"
    return $netlist
}

proc check {case figures expected} {
    foreach {name value} $expected {
        splice::near "cint $case $name" $figures $name $value [expr {1e-4 * abs($value)}]
    }
}

# ------------------------------------------------------------------------------
# Unequal plates in both orders
# ------------------------------------------------------------------------------
# |30 - 20| / 25 is 40 %.

set run [splice::run "* cint, p larger" "[standin 2.5 2.4 30 20]$ports" $control]
check "p larger" [splice::figures $run] {
    cdiff_pf 2.5  cdiff_from_n_pf 2.4  cp_vss_ff 30  cn_vss_ff 20  plate_mismatch_pct 40
}

set run [splice::run "* cint, n larger" "[standin 2.4 2.5 20 30]$ports" $control]
check "n larger" [splice::figures $run] {
    cdiff_pf 2.4  cdiff_from_n_pf 2.5  cp_vss_ff 20  cn_vss_ff 30  plate_mismatch_pct 40
}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set run [splice::run "* cint, no plate capacitance" "[standin 2.5 2.5 0 0]$ports" $control]
splice::missing "cint no plate capacitance plate_mismatch_pct" [splice::figures $run] plate_mismatch_pct cdiff_pf

set renamed [string map {"Vas2 " "Vas3 "} $ports]
set run [splice::run "* cint, ammeter renamed" "[standin 2.5 2.4 30 20]$renamed" $control]
set figures [splice::figures $run]
foreach name {cn_vss_ff plate_mismatch_pct} {
    splice::refused "cint missing Vas2 $name" $figures $run $name "vector i(vas2) is not available"
}

splice::summary cint
