# ==============================================================================
# noise_contributors.tcl : largest output-noise contributors from .noise
# ==============================================================================
# Reads the integrated noise2 plot that the noise bench writes with
# `print all`, one "name = value" a line, each value an rms voltage.
# ngspice names every noise source of a device after the device, so a
# device's own line is the prefix of all its sources' lines. That line is
# skipped, because for the kit's OSDI devices it does not add up to its
# sources, while the sources add up to onoise_total.

namespace eval noise_contributors {}

# ------------------------------------------------------------------------------
# Parse
# ------------------------------------------------------------------------------

proc noise_contributors::parse {text} {
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || ![string match onoise_total* $line]} {
            continue
        }
        if {![regexp {^(onoise_total\S*(?: [^=]*\S)?)\s*=\s*(\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "unparsed line: $line"
        }
        dict set values $name $value
    }
    if {![dict exists $values onoise_total]} {
        error "no onoise_total in the noise plot"
    }
    return $values
}

# ------------------------------------------------------------------------------
# Group sources by device
# ------------------------------------------------------------------------------
# A source's device is the longest other name that it starts with, followed
# by "_" or " ". Returns {device rms sources} sorted from the largest, sources
# being a dict of source suffix and rms, then the quadrature sum of every
# source and of the flicker sources alone.

proc noise_contributors::owner {values name} {
    for {set end [expr {[string length $name] - 1}]} {$end > 0} {incr end -1} {
        set char [string index $name $end]
        set prefix [string range $name 0 [expr {$end - 1}]]
        if {($char eq "_" || $char eq " ") && $prefix ne "onoise_total"
                && [dict exists $values $prefix]} {
            return $prefix
        }
    }
    return ""
}

proc noise_contributors::rank {values} {
    set owners [dict create]
    dict for {name value} $values {
        if {$name ne "onoise_total"} {
            set owner [owner $values $name]
            if {$owner ne ""} {
                dict set owners $name $owner
            }
        }
    }
    set devices [lsort -unique [dict values $owners]]

    set power [dict create]
    set sources [dict create]
    set total 0.0
    set flicker 0.0
    dict for {name value} $values {
        if {$name eq "onoise_total" || $name in $devices} {
            continue
        }
        if {![dict exists $owners $name]} {
            error "noise source $name belongs to no device"
        }
        set owner [dict get $owners $name]
        set suffix [string range $name [expr {[string length $owner] + 1}] end]
        dict set sources $owner $suffix $value
        if {![dict exists $power $owner]} {
            dict set power $owner 0.0
        }
        dict set power $owner [expr {[dict get $power $owner] + $value * $value}]
        set total [expr {$total + $value * $value}]
        if {[regexp {(flicker|1overf|1/f noise)$} $suffix]} {
            set flicker [expr {$flicker + $value * $value}]
        }
    }
    set ranked [list]
    dict for {device sum} $power {
        lappend ranked [list $device [expr {sqrt($sum)}] [dict get $sources $device]]
    }
    return [list [lsort -real -decreasing -index 1 $ranked] [expr {sqrt($total)}] [expr {sqrt($flicker)}]]
}

# Short name: onoise_total_n.xcore.xint.x1.xm1b.nsg13_lv_pmos is xcore.xint.x1.xm1b.
proc noise_contributors::label {device} {
    regsub {^onoise_total_[a-z]\.} $device {} name
    regsub {\.n[a-z0-9_]+$} $name {} name
    return $name
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
# The sources must add up to onoise_total within 1 %, or the dump is not what
# this reader takes it for.

proc noise_contributors::report {text count} {
    set values [parse $text]
    lassign [rank $values] ranked sum flicker
    set total [dict get $values onoise_total]
    if {$total <= 0 || abs($sum - $total) > 0.01 * $total} {
        error [format "sources add up to %.4g V against onoise_total %.4g V" $sum $total]
    }
    if {[llength $ranked] < $count} {
        error "only [llength $ranked] noise sources, $count asked for"
    }
    set lines [list]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $ranked $i] device rms parts
        set kind [lindex [lsort -real -decreasing -stride 2 -index 1 $parts] 0]
        lappend lines [format "noise contributor %d: %s, %.2f uV rms, mostly %s" \
            [expr {$i + 1}] [label $device] [expr {1e6 * $rms}] $kind]
        lappend lines [format "noise_top%d_uv = %.4g" [expr {$i + 1}] [expr {1e6 * $rms}]]
    }
    lappend lines [format "noise_flicker_uv = %.4g" [expr {1e6 * $flicker}]]
    lappend lines [format "noise_other_uv = %.4g" [expr {1e6 * sqrt(max(0.0, $sum * $sum - $flicker * $flicker))}]]
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
# tclsh scripts/noise_contributors.tcl [FILE] reads FILE, or noise2.txt in
# SIGNOFF_DIR, and prints the three largest contributors.

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) noise2.txt]
    } else {
        puts stderr "noise_contributors: no file given and no SIGNOFF_DIR"
        exit 1
    }
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
        puts [noise_contributors::report $text 3]
    } message]} {
        puts stderr "noise_contributors: $message"
        exit 1
    }
}
