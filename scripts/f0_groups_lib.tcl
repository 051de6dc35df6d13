# ==============================================================================
# f0_groups_lib.tcl : mismatch of one device group, for f0_groups.tcl
# ==============================================================================
# A group is {cells devices}: subcircuit names and device name patterns, or
# {!cell *} for every device outside one cell. freeze rewrites a netlist so
# that only the group's devices keep their mismatch.

proc in_group {group cell device} {
    lassign $group cells devices
    if {[string index $cells 0] eq "!"} {
        if {$cell eq [string range $cells 1 end]} {
            return 0
        }
    } elseif {![string match $cells $cell]} {
        return 0
    }
    foreach pattern $devices {
        if {[string match $pattern [string tolower $device]]} {
            return 1
        }
    }
    return 0
}

# Device lines outside the group get mm_ok=0; continuation lines are joined.
# A subcircuit instance in the group is pointed at a copy of its subcircuit
# named NAME_mm, in which every device keeps its mismatch.
proc freeze {text group} {
    set out {}
    set cell ""
    set bodies [dict create]
    set copies {}
    set defined {}
    foreach line [model::lines $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            lappend defined $name
        }
    }
    foreach line [model::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            dict set bodies $cell [list $line]
        } elseif {$first eq ".ends"} {
            if {$cell ne ""} {
                dict lappend bodies $cell $line
            }
            set cell ""
        } elseif {[string match x* $first]} {
            if {$cell ne ""} {
                dict lappend bodies $cell $line
            }
            set model [lsearch -inline -regexp $words {^(sg13_[lh]v_[np]mos|rhigh|rppd|rsil)$}]
            set inside [in_group $group $cell $first]
            # an instance of the cell that the group leaves out stays exact
            set left_out [lindex $group 0]
            if {[string index $left_out 0] eq "!" && [lindex $words end] eq [string range $left_out 1 end]} {
                set inside 0
            }
            if {$model ne ""} {
                regsub -all {\s+mm_ok=0} $line {} line
                if {!$inside} {
                    append line " mm_ok=0"
                }
            } elseif {$inside && [lindex $words end] in $defined} {
                set target [lindex $words end]
                set line "[join [lrange $words 0 end-1]] ${target}_mm"
                if {$target ni $copies} {
                    lappend copies $target
                }
            }
        } elseif {$cell ne ""} {
            dict lappend bodies $cell $line
        }
        lappend out $line
    }
    foreach target $copies {
        foreach line [dict get $bodies $target] {
            regsub -all {\s+mm_ok=0} $line {} line
            if {[string match -nocase .subckt* $line]} {
                set line [regsub "^(\\S+\\s+$target)\\M" $line "\\1_mm"]
            }
            lappend out $line
        }
    }
    return [join $out \n]
}
