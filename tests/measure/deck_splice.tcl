# ==============================================================================
# deck_splice.tcl : bench measurements run on synthetic decks
# ==============================================================================

package require fileutil

namespace eval splice {
    variable root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable passed 0
    variable failed 0
    variable missed 0
    variable known  [dict create]
}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

proc splice::bench {name} {
    variable root
    if {[file extension $name] eq ""} {
        append name .sp
    }
    set channel [open [file join $root benches $name]]
    set text [read $channel]
    close $channel
    return $text
}

# The .control block, from .control to .endc
proc splice::control {text} {
    set blocks [regexp -all -inline -lineanchor {^\.control\n.*?^\.endc$} $text]
    if {[llength $blocks] != 1} {
        error "expected one .control block, found [llength $blocks]"
    }
    return [lindex $blocks 0]
}

# Element lines by instance name, with their continuation lines
proc splice::elements {text args} {
    set lines [split $text \n]
    set found ""
    foreach name $args {
        set hits 0
        for {set index 0} {$index < [llength $lines]} {incr index} {
            set line [lindex $lines $index]
            if {![string equal -nocase [lindex [regexp -inline {^\S+} $line] 0] $name]} {
                continue
            }
            incr hits
            append found $line \n
            while {[string match +* [lindex $lines [expr {$index + 1}]]]} {
                incr index
                append found [lindex $lines $index] \n
            }
        }
        if {$hits != 1} {
            error "expected one element $name, found $hits"
        }
    }
    return $found
}

# Every .func line, for stand-ins that take the include's control sources
proc splice::funcs {text} {
    set found [join [regexp -all -inline -line {^\.func .*$} $text] \n]
    if {$found eq ""} {
        error "no .func line in the deck"
    }
    return $found\n
}

# Select lines of a macro stand-in at a unit count (1 + u2 + 2 u34, so 2
# gives u2 high and u34 low), and the include's count node at another
proc splice::selects {selected {requested ""} {ground vss}} {
    if {$requested eq ""} {
        set requested $selected
    }
    set u2  [expr {$selected in {2 4} ? 1.2 : 0}]
    set u34 [expr {$selected in {3 4} ? 1.2 : 0}]
    return [list "Vsel2 u2 $ground $u2\nVsel34 u34 $ground $u34\n" "Vcount count 0 $requested\nRcount count 0 1meg\n"]
}

# Every B-source line outside the .control block
proc splice::bsources {text} {
    regsub -lineanchor {^\.control\n.*?^\.endc$} $text "" netlist
    set names [regexp -all -inline -lineanchor -nocase {^b\S*} $netlist]
    if {[llength $names] == 0} {
        error "no B-source in the deck"
    }
    return [elements $netlist {*}$names]
}

# ------------------------------------------------------------------------------
# Running a deck
# ------------------------------------------------------------------------------
# ngspice exits 0 after most errors of a .control block, so the outcome is
# read from the figures it prints and not from its exit code.

proc splice::run {title netlist control} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found"
    }
    set folder [fileutil::maketempdir]
    set channel [open [file join $folder deck.sp] w]
    puts $channel "$title\n$netlist\n$control\n.end"
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 timeout 60 ngspice -b deck.sp 2>@1} output options]
    cd $here
    file delete -force $folder

    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
        && [lindex [dict get $options -errorcode] 2] == 124} {
        error "ngspice timed out on $title"
    }
    if {$status && ![string match "*Circuit:*" $output]} {
        error "ngspice did not run on $title: $output"
    }
    return $output
}

# Figures printed as "name = number", finite numbers only, names such as
# v(outp) included
proc splice::figures {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+(?:\([\w.,]+\))?)\s*=\s*(\S+)(\s|$)} $line -> name value]
            && [string is double -strict $value]
            && ![regexp -nocase {nan|inf} $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Two-pole loop stand-in
# ------------------------------------------------------------------------------
# out = -gain / ((1 + s / w1) (1 + s / w2)) in, with ideal VCVS and 1 kohm
# RC poles, the node names prefixed by name

proc splice::twopole {name in out gain f1 f2} {
    set c1 [expr {1 / (2 * acos(-1) * 1e3 * $f1)}]
    set c2 [expr {1 / (2 * acos(-1) * 1e3 * $f2)}]
    return [string map [list @ $name] "E@1 @1 0 $in 0 $gain
R@1 @1 @2 1k
C@1 @2 0 $c1
E@2 @3 0 @2 0 1
R@2 @3 @4 1k
C@2 @4 0 $c2
E@3 $out 0 @4 0 -1
"]
}

# Unity-gain frequency and phase margin of that loop, by bisection
proc splice::margin {gain f1 f2} {
    set low 1e-3
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {$gain / hypot(1, $middle / $f1) / hypot(1, $middle / $f2) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set degrees [expr {180 / acos(-1)}]
    return [list $low [expr {180 - $degrees * (atan($low / $f1) + atan($low / $f2))}]]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# A check that could not run fails even where its case is a known miss
proc splice::result {case ok why {ran 1}} {
    variable known
    if {[dict exists $known $case] && $ran} {
        if {$ok} {
            incr splice::failed
            puts "FAIL $case: listed as a known miss but passes"
        } else {
            incr splice::missed
            puts "known miss $case: [dict get $known $case]"
        }
    } elseif {$ok} {
        incr splice::passed
        puts "pass $case"
    } else {
        incr splice::failed
        puts "FAIL $case: $why"
    }
}

proc splice::near {case figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        result $case 0 "$name not produced"
        return
    }
    set value [dict get $figures $name]
    result $case [expr {abs($value - $expected) <= $tolerance}] \
        [format "%s = %g, expected %g +- %g" $name $value $expected $tolerance]
}

# A figure that must not be produced, while the witness proves the run got
# far enough to try
proc splice::missing {case figures name witness} {
    if {![dict exists $figures $witness]} {
        result $case 0 "$witness not produced, so the run never reached $name" 0
    } elseif {[dict exists $figures $name]} {
        result $case 0 "$name = [dict get $figures $name] produced from a bad input"
    } else {
        result $case 1 ""
    }
}

# A figure that must not be produced from a netlist that cannot run, with
# the error that names the cause
proc splice::refused {case figures output name words} {
    if {[dict exists $figures $name]} {
        result $case 0 "$name = [dict get $figures $name] produced from a bad input"
    } elseif {![string match -nocase "*$words*" $output]} {
        result $case 0 "no error naming $words"
    } else {
        result $case 1 ""
    }
}

proc splice::says {case output words} {
    result $case [string match -nocase "*$words*" $output] "no line \"$words\""
}

proc splice::summary {test} {
    variable passed
    variable failed
    variable missed
    set line "$test: $passed passed, $failed failed"
    if {$missed > 0} {
        append line ", $missed known miss" [expr {$missed > 1 ? "es" : ""}]
    }
    puts $line
    exit [expr {$failed > 0}]
}
