# ==============================================================================
# ac_top_lib.tcl : held logic state for the whole macro's ac run
# ==============================================================================

namespace eval ac_top {}

# Name and value of every column in the last row of a wrdata file with
# vector names.
proc ac_top::last_row {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "[file tail $path] holds no result"
    }
    set names  [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines end]]
    if {[llength $names] != [llength $values]} {
        error "[file tail $path] has [llength $names] names and [llength $values] values in its last row"
    }
    return [lmap name $names value $values {list $name $value}]
}

# One source for each node of the logic instance, at its voltage in the row
proc ac_top::held_sources {row prefix} {
    set lines [list]
    foreach pair $row {
        lassign $pair name value
        if {[string match $prefix* $name] && [string first # $name] < 0} {
            if {![string is double -strict $value]} {
                error "node $name holds $value"
            }
            lappend lines "Vheld[expr {[llength $lines] + 1}] $name 0 $value"
        }
    }
    return $lines
}

# The largest current that a holding source carries, in A
proc ac_top::held_current {row} {
    set worst ""
    foreach pair $row {
        lassign $pair name value
        if {[string match -nocase vheld*#branch $name]} {
            set current [expr {abs($value)}]
            if {$worst eq "" || $current > $worst} {
                set worst $current
            }
        }
    }
    if {$worst eq ""} {
        error "no holding source's current in the row"
    }
    return $worst
}
