# ==============================================================================
# known_answers.tcl : counting for the known-answer tests of Tcl procedures
# ==============================================================================
# Shared by the known-answer tests. Each case passes or prints one FAIL line;
# summary prints the counts and sets the exit.

set passed 0
set failed 0

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: [uplevel 1 [list subst $condition]]"
    }
}

# The body must raise an error whose message holds the words
proc refuses {name words body} {
    if {![catch {uplevel 1 $body} message]} {
        incr ::failed
        puts "FAIL $name: accepted"
    } elseif {![string match -nocase "*$words*" $message]} {
        incr ::failed
        puts "FAIL $name: refused for another reason: $message"
    } else {
        incr ::passed
    }
}

# Exit code and output (stdout and stderr) of one program run; -1 if it never ran
proc run_program {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc summary {test} {
    puts "$test: $::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}
