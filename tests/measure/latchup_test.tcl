# ==============================================================================
# latchup_test.tcl : known answers for the LU.b script
# ==============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests measure known_answers.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root layout latchup.py]
set folder [file join $root build measure latchup]

file delete -force $folder
file mkdir $folder
exec $python [file join $root tests cases latchup_cases.py] $folder

proc latchup {args} {
    return [run_program $::python $::script {*}$args]
}

proc case {name} {
    return [file join $::folder latchup_$name.gds]
}

# Far parts as {x y distance}, distance "no" with no tie in reach
proc far_parts {output} {
    set parts {}
    foreach line [split $output \n] {
        if {[regexp {part at \(([-0-9.]+), ([-0-9.]+)\).*farthest point (no|[0-9.]+)} $line -> x y d]} {
            lappend parts [list $x $y $d]
        }
    }
    return $parts
}

# ------------------------------------------------------------------------------
# Test layouts
# ------------------------------------------------------------------------------
# A 30 um N+ strip from x = 10 to 40 in a placed leaf, ties 0.7 um from its
# ends. With one tie the far 10.7 um of the strip lies beyond reach, its end
# 30.7 um from the tie, though the kit's form of the rule passes the strip.

lassign [latchup [case ok] latchup_case] code output
check "ties at both ends pass" {$code == 0}
check "ties at both ends counted" {[string first "1 N+ Activ shapes outside wells, 2 substrate ties, 0 parts" $output] >= 0}

foreach name {one_tie no_contact} {
    lassign [latchup [case $name] latchup_case] code output
    set parts [far_parts $output]
    check "$name fails" {$code == 1}
    check "$name one far part" {[llength $parts] == 1}
    lassign [lindex $parts 0] x y distance
    check "$name part at the far end" {[near $x 34.65 0.01] && [near $y 5.5 0.01]}
    check "$name farthest point" {[string is double -strict $distance] && [near $distance 30.70 0.01]}
}

lassign [latchup [case in_well] latchup_case] code output
check "strip in a well is no N+ outside wells" {$code == 0 && [string first "0 N+ Activ shapes" $output] >= 0}

lassign [latchup [case no_tie] latchup_case] code output
set parts [far_parts $output]
check "no tie fails" {$code == 1 && [llength $parts] == 1}
check "no tie says so" {[lindex $parts 0 2] eq "no"}

# Two cells in one run: a miss in either fails the run
lassign [latchup [case ok] latchup_case [case one_tie] latchup_case] code output
check "a miss in the second cell fails" {$code == 1}

# ------------------------------------------------------------------------------
# Inputs that can't be checked
# ------------------------------------------------------------------------------

foreach {name arguments words} [list \
    "no Activ"     [list [case no_activ] latchup_case]       "holds no Activ" \
    "no such cell" [list [case ok] other_cell]               "has no cell other_cell" \
    "no such file" [list [file join $folder none.gds] case]  "ERROR" \
    "odd argument" [list [case ok]]                          "usage" \
] {
    lassign [latchup {*}$arguments] code output
    check "$name is an error" {$code == 2}
    check "$name says why" {[string first $words $output] >= 0}
}

# ------------------------------------------------------------------------------
# Planted fault in the transconductor's layout
# ------------------------------------------------------------------------------
# A copy of the layout scripts draws the transconductor with and without the
# patch. Unpatched it must pass; patched, the first device of a row that has
# no end dummies must come out beyond reach near the left edge of the first
# slice.

set copy [file join $folder copy]
file mkdir [file join $copy spice]
file copy [file join $root layout] [file join $copy layout]
file copy [file join $root spice nelba_gm.spice] [file join $copy spice]
set gds [file join $copy build layout nelba_gm.gds]

exec $python [file join $copy layout nelba_gm.py]
lassign [latchup $gds nelba_gm] code output
check "drawn transconductor passes" {$code == 0}

exec patch --quiet -p1 -d $copy -i [file join $root tests faults gm_left_taps.patch]
exec $python [file join $copy layout nelba_gm.py]
lassign [latchup $gds nelba_gm] code output
set parts [far_parts $output]
check "patched transconductor fails" {$code == 1 && [llength $parts] >= 1}
set left [lsort -real -index 0 $parts]
lassign [lindex $left 0] x y distance
check "far part in the first slice's row" {$x > 0 && $x < 17.3 && $y > 20 && $y < 40}
check "far part just beyond reach" {[string is double -strict $distance] && $distance > 20 && $distance < 21}

summary latchup
