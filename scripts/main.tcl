# ==============================================================================
# main.tcl : whole-circuit benches at the typical corner
# ==============================================================================

set benches $argv
set jobs    [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 4}]
set failed  0

# ------------------------------------------------------------------------------
# Run the benches, a few at a time
# ------------------------------------------------------------------------------

proc start {bench} {
    set pipe [open "|signoff sim signoff/nelba.toml $bench --corner tt --samples 0 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $bench]
    set ::output($bench) ""
    incr ::running
}

proc collect {pipe bench} {
    append ::output($bench) [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        # signoff sim exits non-zero when a row is missed; the rows say which
        if {[catch {close $pipe} message]} {
            set ::status($bench) missed
        } else {
            set ::status($bench) met
        }
        incr ::running -1
        set ::done 1
    }
}

set running 0
set queue   $benches
while {[llength $queue] > 0 || $running > 0} {
    while {$running < $jobs && [llength $queue] > 0} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}

# ------------------------------------------------------------------------------
# Results table
# ------------------------------------------------------------------------------

puts [format "%-8s %-10s %s" bench rows figures]
foreach bench $benches {
    set figures ""
    foreach line [split $output($bench) \n] {
        if {[regexp "^$bench tt: (.*)$" $line -> list]} {
            set figures $list
        }
    }
    if {$figures eq ""} {
        set status($bench) "no figures"
        incr failed
    }
    puts [format "%-8s %-10s %s" $bench $status($bench) $figures]
}
puts ""
foreach bench $benches {
    foreach line [split $output($bench) \n] {
        if {[string match "row *" $line]} {
            puts $line
        }
    }
}
exit [expr {$failed > 0}]
