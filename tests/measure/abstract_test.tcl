# ==============================================================================
# abstract_test.tcl : known answers for the abstract LEF writer
# ==============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests measure known_answers.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root layout abstract.py]
set folder [file join $root build measure abstract]

file delete -force $folder
file mkdir $folder
exec $python [file join $root tests cases abstract_cases.py] $folder

# Least spacings of sg13g2_tech.lef, and the GDS layer of each metal
set spacing {Metal1 0.18 Metal2 0.21 Metal3 0.21 Metal4 0.21 Metal5 0.21 TopMetal1 1.64 TopMetal2 2.0}
set metals  {8 Metal1 10 Metal2 30 Metal3 50 Metal4 67 Metal5 126 TopMetal1 134 TopMetal2}

# ------------------------------------------------------------------------------
# Running and reading
# ------------------------------------------------------------------------------

proc abstract {gds spice lef} {
    return [run_program $::python $::script [file join $::folder $gds] abstract_case \
        [file join $::folder $lef] --schematic [file join $::folder $spice]]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The macro as a dict: header statements by keyword, pins (name: direction,
# use, rects) and obs (rects), each rect as {layer x1 y1 x2 y2}
proc read_lef {path} {
    set words [regexp -all -inline {\S+} [regsub -all {#[^\n]*} [read_text $path] ""]]
    set lef [dict create pins [dict create] obs {}]
    set pin ""
    set shapes ""
    set layer ""
    set at 0
    while {$at < [llength $words]} {
        set word [lindex $words $at]
        switch -- $word {
            UNITS   { incr at }
            MACRO   { dict set lef macro [lindex $words $at+1]; incr at 2 }
            PIN     { set pin [lindex $words $at+1]; dict set lef pins $pin [dict create rects {}]; incr at 2 }
            PORT    { set shapes pin; incr at }
            OBS     { set shapes obs; incr at }
            END {
                if {$shapes ne ""} {
                    set shapes ""
                    incr at
                } else {
                    set pin ""
                    incr at 2
                }
            }
            default {
                set end [lsearch -start $at -exact $words ";"]
                if {$end < 0} {
                    error "$path: no ; after $word"
                }
                set rest [lrange $words $at+1 $end-1]
                set at [expr {$end + 1}]
                if {$word eq "LAYER"} {
                    set layer [lindex $rest 0]
                } elseif {$word eq "RECT" && $shapes eq "pin"} {
                    set rects [dict get $lef pins $pin rects]
                    lappend rects [list $layer {*}$rest]
                    dict set lef pins $pin rects $rects
                } elseif {$word eq "RECT" && $shapes eq "obs"} {
                    dict lappend lef obs [list $layer {*}$rest]
                } elseif {$pin ne ""} {
                    dict set lef pins $pin [string tolower $word] $rest
                } else {
                    dict set lef [string tolower $word] $rest
                }
            }
        }
    }
    return $lef
}

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------

proc enlarged {rect by} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $ax1 - $bx2, $bx1 - $ax2)}]
    set dy [expr {max(0.0, $ay1 - $by2, $by1 - $ay2)}]
    return [expr {hypot($dx, $dy)}]
}

# Whether the union of rects covers rect: every cell of the grid that their
# edges cut from rect must have its centre in one of them
proc covered {rect rects} {
    lassign $rect x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach other $rects {
        lassign $other ox1 oy1 ox2 oy2
        foreach x [list $ox1 $ox2] { if {$x > $x1 && $x < $x2} { lappend xs $x } }
        foreach y [list $oy1 $oy2] { if {$y > $y1 && $y < $y2} { lappend ys $y } }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x [expr {([lindex $xs $i-1] + [lindex $xs $i]) / 2.0}]
        for {set j 1} {$j < [llength $ys]} {incr j} {
            set y [expr {([lindex $ys $j-1] + [lindex $ys $j]) / 2.0}]
            set inside 0
            foreach other $rects {
                lassign $other ox1 oy1 ox2 oy2
                if {$x >= $ox1 && $x <= $ox2 && $y >= $oy1 && $y <= $oy2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

proc on_layer {rects layer} {
    set found {}
    foreach rect $rects {
        if {[lindex $rect 0] eq $layer} {
            lappend found [lrange $rect 1 end]
        }
    }
    return $found
}

proc same {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {abs($x - $y) > 1e-6} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Test macro
# ------------------------------------------------------------------------------
# 30 by 20 um, five pins on five metals, inner metal in the top cell and in
# a leaf whose own label and boundary must be ignored. Metal5 and TopMetal2
# carry no metal, so they get no OBS.

lassign [abstract abstract_ok.gds abstract_ok.spice abstract_ok.lef] code output
check "ok runs" {$code == 0}
if {$code != 0} {
    puts $output
    summary abstract
}
set lef [read_lef [file join $folder abstract_ok.lef]]

check "version" {[dict get $lef version] eq "5.8"}
check "units" {[dict get $lef database] eq "MICRONS 1000"}
check "macro" {[dict get $lef macro] eq "abstract_case"}
check "class" {[dict get $lef class] eq "BLOCK"}
check "foreign" {[dict get $lef foreign] eq "abstract_case 0 0"}
check "origin" {[dict get $lef origin] eq "0 0"}
check "symmetry" {[dict get $lef symmetry] eq "X Y"}
lassign [dict get $lef size] width by height
check "size" {$by eq "BY" && [near $width 30 1e-6] && [near $height 20 1e-6]}

set expected {
    inp  INPUT  ANALOG Metal2    {0 9.8 1 10.2}    0.500  10.000 left
    outp OUTPUT ANALOG Metal3    {29 4.8 30 5.2}   29.500 5.000  right
    en   INPUT  SIGNAL Metal1    {14.8 0 15.2 1}   15.000 0.500  bottom
    vdd  INOUT  POWER  Metal4    {4 19 6 20}       5.000  19.500 top
    vss  INOUT  GROUND TopMetal1 {20 17 26 20}     23.000 18.500 top
}
set pins [dict get $lef pins]
check "pin names in port order" {[dict keys $pins] eq {inp outp en vdd vss}}
set pin_rects {}
foreach {name direction use layer rect x y edge} $expected {
    if {![dict exists $pins $name]} {
        continue
    }
    set pin [dict get $pins $name]
    check "$name direction" {[dict get $pin direction] eq $direction}
    check "$name use" {[dict get $pin use] eq $use}
    set rects [dict get $pin rects]
    check "$name one rect on $layer" {[llength $rects] == 1 && [lindex $rects 0 0] eq $layer}
    check "$name rect" {[same [lrange [lindex $rects 0] 1 end] $rect]}
    lappend pin_rects [list $layer {*}$rect]
    check "$name table row" {[string first "| $name | $layer | $x | $y | $edge |" $output] >= 0}
}

# Obstructions: exactly the layers with metal, each blocked over the whole
# boundary but for its own pins' clearance
set obs [dict get $lef obs]
set layers [lsort -unique [lmap rect $obs {lindex $rect 0}]]
check "obs layers" {$layers eq [lsort {Metal1 Metal2 Metal3 Metal4 TopMetal1}]}
foreach layer $layers {
    set space [dict get $spacing $layer]
    set blocked [on_layer $obs $layer]
    set open {}
    foreach pin [on_layer $pin_rects $layer] {
        lappend open [enlarged $pin $space]
        set nearest [tcl::mathfunc::min {*}[lmap rect $blocked {distance $rect $pin}]]
        check "$layer obs clears its pin by $space" {$nearest >= $space - 1e-6}
    }
    check "$layer obs blocks the boundary" {[covered {0 0 30 20} [concat $blocked $open]]}
    foreach rect $blocked {
        lassign $rect x1 y1 x2 y2
        check "$layer obs $rect inside the boundary" {$x1 >= 0 && $y1 >= 0 && $x2 <= 30 && $y2 <= 20}
    }
}

# Every drawn metal shape lies under a PIN or OBS of its layer, or in the
# clearance of its layer's pins, which only the pin's own wire may cross
set count 0
foreach line [split [string trim [read_text [file join $folder abstract_ok.shapes]]] \n] {
    lassign $line number x1 y1 x2 y2
    set layer [dict get $metals $number]
    set cover [concat [on_layer $obs $layer] [on_layer $pin_rects $layer]]
    foreach pin [on_layer $pin_rects $layer] {
        lappend cover [enlarged $pin [dict get $spacing $layer]]
    }
    check "$layer shape $x1 $y1 $x2 $y2 covered" {[covered [list $x1 $y1 $x2 $y2] $cover]}
    incr count
}
check "shapes read" {$count == 10}
check "uncovered metal is seen" {![covered {2 2 6 2.5} [on_layer $obs Metal5]]}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
# Each run is given a stale copy of the good LEF, which must be gone after it.

foreach {case gds spice words} {
    "port with no pin"         abstract_ok.gds          abstract_no_pin.spice "the port clk of abstract_case has no pin"
    "label outside any pin"    abstract_stray_label.gds abstract_ok.spice     "label outp on Metal3 at (15, 6.2) lies in no Metal3 pin"
    "pin that is no port"      abstract_extra_pin.gds   abstract_ok.spice     "the pin rdy is no port"
    "pin on two metals"        abstract_two_metals.gds  abstract_ok.spice     "the pin inp is labelled on Metal2 and Metal3"
} {
    set target [file join $folder stale.lef]
    file copy -force [file join $folder abstract_ok.lef] $target
    lassign [abstract $gds $spice stale.lef] code output
    check "$case fails" {$code > 0}
    check "$case says why" {[string first $words $output] >= 0}
    check "$case writes no LEF" {![file exists $target]}
}

summary abstract
