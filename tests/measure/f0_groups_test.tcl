# ==============================================================================
# f0_groups_test.tcl : known answers for the group netlists of f0_groups.tcl
# ==============================================================================
# A small netlist in the shape of the benches: a top-level reference cell,
# a block with a device, a finger array and a string of resistors, and a
# unit cell. Each case says which devices must keep their mismatch.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here known_answers.tcl]
source [file join $root scripts model_lib.tcl]
source [file join $root scripts f0_groups_lib.tcl]

set netlist {
Xref   iref vdd vrs bench_ref
Xblk   a b vdd 0 blk
.subckt bench_ref out supply diode_supply
XPr1   pgr pgr diode_supply diode_supply sg13_lv_pmos w=2u l=8u mm_ok=0
XPr2   out pgr supply supply sg13_lv_pmos w=2u l=8u mm_ok=0
.ends bench_ref
.subckt blk a b vdd vss
XMD1A  a b d1 vss sg13_lv_nmos w=8u l=0.5u
XD1B   d1 b vss arr
XR1    a b vss rhigh w=0.5u l=154u b=1
XU1    a b vdd vss unit
.ends blk
.subckt arr d g s
XMB11  d g s s sg13_lv_nmos
+      w=0.3u l=16u
.ends arr
.subckt unit a b vdd vss
XMt    a b vdd vdd sg13_lv_pmos w=1u l=4u
.ends unit
}

# Devices that keep their mismatch in the rewritten netlist, as cell/device,
# and the subcircuit each instance calls
proc mismatched {text} {
    set cell ""
    set found {}
    foreach line [model::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {set cell [lindex $words 1]}
            .ends   {set cell ""}
            x* {
                if {[regexp {\m(sg13_\S+|rhigh)\M} $line] && ![string match "*mm_ok=0*" $line]} {
                    lappend found $cell/[lindex $words 0]
                }
            }
        }
    }
    return [lsort $found]
}

proc calls {text instance} {
    foreach line [model::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $instance} {
            return [lindex $words end]
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Every device but the left-out cell's
# ------------------------------------------------------------------------------
# The reference instance at the top level must not be pointed at a copy
# with mismatch, or the group all would carry the reference's share.

set all [freeze $netlist {!bench_ref *}]
check "all leaves the reference exact" {[calls $all Xref] eq "bench_ref"}
check "all mismatches the rest" {[mismatched $all] eq [lsort {blk/XMD1A blk/XR1 blk_mm/XMD1A blk_mm/XR1 arr/XMB11 unit/XMt arr_mm/XMB11 unit_mm/XMt}]}
check "all points the block's array at its copy" {[calls $all XD1B] eq "arr_mm"}

# ------------------------------------------------------------------------------
# One group
# ------------------------------------------------------------------------------

set diode [freeze $netlist {blk {xmd* xd*}}]
check "diode group" {[mismatched $diode] eq [lsort {blk/XMD1A arr_mm/XMB11}]}
check "diode group calls the array copy" {[calls $diode XD1B] eq "arr_mm"}
check "diode group leaves the unit" {[calls $diode XU1] eq "unit"}
check "diode group holds the reference exact" {[calls $diode Xref] eq "bench_ref"}

set divider [freeze $netlist {blk {xr*}}]
check "divider group" {[mismatched $divider] eq {blk/XR1}}

set unit [freeze $netlist {unit {xmt}}]
check "unit group" {[mismatched $unit] eq {unit/XMt}}

# The reference's own group: its instance is in no cell that the pattern
# names, so its devices are matched inside bench_ref itself.
set ref [freeze $netlist {bench_ref {xpr*}}]
check "reference group" {[mismatched $ref] eq [lsort {bench_ref/XPr1 bench_ref/XPr2}]}

summary f0_groups
