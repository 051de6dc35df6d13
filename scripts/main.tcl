# ==============================================================================
# main.tcl : whole-circuit benches at the typical corner
# ==============================================================================

set benches $argv
set jobs    [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 4}]
set started [clock seconds]

# ------------------------------------------------------------------------------
# Figures of one bench
# ------------------------------------------------------------------------------
# signoff sim prints a line "BENCH tt: a=1, b=2" for a plain run, or
# "BENCH tt units=4: ..." for each point of a sweep. Mismatch lines
# ("BENCH tt mismatch: ...") are summaries and are left out here.

proc figures {bench text} {
    set found [list]
    foreach line [split $text \n] {
        if {[regexp "^[string map {. \\.} $bench] tt( \[^:\]*)?: (.*)$" $line -> point list]} {
            set point [string trim $point]
            if {$point eq "mismatch"} {
                continue
            }
            lappend found $point $list
        }
    }
    return $found
}

proc report {bench} {
    set seconds [expr {[clock seconds] - $::begin($bench)}]
    set found [figures $bench $::output($bench)]
    if {[llength $found] == 0} {
        puts [format "%-8s %5d s  no figures: the bench did not run" $bench $seconds]
        foreach line [lrange [split [string trim $::output($bench)] \n] end-5 end] {
            puts "         $line"
        }
        incr ::failed
    } else {
        foreach {point list} $found {
            set label [expr {$point eq "" ? "" : " ($point)"}]
            puts [format "%-8s %5d s  %s%s" $bench $seconds $list $label]
        }
    }
    flush stdout
}

# ------------------------------------------------------------------------------
# Run the benches, a few at a time
# ------------------------------------------------------------------------------

proc start {bench} {
    set pipe [open "|signoff sim signoff/nelba.toml $bench --corner tt --samples 0 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $bench]
    set ::output($bench) ""
    set ::begin($bench) [clock seconds]
    incr ::running
}

# signoff sim exits non-zero when a row is missed, which the rows below show;
# only a bench that printed no figures counts as a failure of this job.
proc collect {pipe bench} {
    append ::output($bench) [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        catch {close $pipe}
        report $bench
        incr ::running -1
        set ::done 1
    }
}

set failed  0
set running 0
set queue   $benches
puts "benches at tt, $jobs at a time: $benches"
puts [format "%-8s %7s  %s" bench time figures]
flush stdout
while {[llength $queue] > 0 || $running > 0} {
    while {$running < $jobs && [llength $queue] > 0} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

puts ""
foreach bench $benches {
    foreach line [split $output($bench) \n] {
        if {[string match "row *" $line]} {
            puts $line
        }
    }
}
puts ""
puts "[llength $benches] benches in [expr {[clock seconds] - $started}] s, $failed without figures"
exit [expr {$failed > 0}]
