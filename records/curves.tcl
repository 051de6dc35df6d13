# ==============================================================================
# curves.tcl : datasheet curves from the transistor sweeps
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts runs.tcl]

set out [file join $root build curves]

# Limits of the specification's rows that the sweeps are judged against
set thd_max_db     -40.0
set gain_limits_db {tt {-1.0 1.0} slow {-2.0 1.0} fast {-2.0 1.0}}

# Points that a sweep expects, as records/curves.mk runs them
set thd_points   {tt   {0.025 0.05 0.1 0.15 0.2 0.3 0.4 0.5}
                  fast {0.025 0.05 0.1 0.15 0.2 0.25 0.3 0.35}}
set iref_points  {80n 100n 120n}
set offset_count 20

# Points that failed to run or to measure, written down and failing the target
set missing {}

proc fail {message} {
    puts stderr "curves: $message"
    exit 1
}

proc missing {what} {
    global missing
    lappend missing $what
    puts stderr "curves: missing $what"
}

# ------------------------------------------------------------------------------
# values.csv of a signoff sim run
# ------------------------------------------------------------------------------
# Each line is row,where,value,unit,netlist, where "where" is the corner, any
# NAME=VALUE parameters and a sample's tag. Every value must be a number and
# every netlist the configured (extracted) one.

proc read_values {folder} {
    set path [file join $folder spec values.csv]
    if {![file exists $path]} {
        fail "no $path, run its sweep first"
    }
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "unexpected header in $path: [lindex $lines 0]"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "garbled line in $path: $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            fail "not a number in $path: $line"
        }
        if {$netlist ne "configured"} {
            fail "not the extracted leaves ($netlist) in $path: $line"
        }
        set words [regexp -all -inline {\S+} $where]
        set entry [dict create row $row corner [lindex $words 0] value $value tag {}]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> name parameter]} {
                dict set entry $name $parameter
            } else {
                dict lappend entry tag $word
            }
        }
        lappend values $entry
    }
    return $values
}

# Values of one row at one corner whose parameters match, as {entry ...}
proc select {values row corner {parameters {}}} {
    set found {}
    foreach entry $values {
        if {[dict get $entry row] ne $row || [dict get $entry corner] ne $corner} {
            continue
        }
        set match 1
        dict for {name parameter} $parameters {
            if {![dict exists $entry $name] || [dict get $entry $name] != $parameter} {
                set match 0
            }
        }
        if {$match} {
            lappend found $entry
        }
    }
    return $found
}

# The one value of a row at a point, or "" when the run printed none
proc figure {values row corner parameters what} {
    set found [select $values $row $corner $parameters]
    if {[llength $found] == 0} {
        missing "$what ($row)"
        return ""
    }
    if {[llength $found] > 1} {
        fail "$what: [llength $found] values of $row"
    }
    return [dict get [lindex $found 0] value]
}

proc shown {value format} {
    expr {$value eq "" ? "failed" : [format $format $value]}
}

# A figure that a run printed beside its rows, from its own log
proc logged {folder run name} {
    set path [file join $folder spec {*}[split $run /] run.log]
    if {![file exists $path]} {
        return ""
    }
    set found [regexp -all -inline -line "^$name = (\\S+)\$" [read_text $path]]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        return ""
    }
    return [lindex $found 1]
}

proc write_summary {path pairs} {
    set text ""
    foreach {name value} $pairs {
        append text [format "%-32s = %s\n" $name $value]
    }
    write_text $path $text
}

# ------------------------------------------------------------------------------
# Model THD against amplitude
# ------------------------------------------------------------------------------
# The one-unit points of the model records' THD record (build/records, made by
# `make model-thd` with the model's tt fit).

proc model_thd {} {
    global root out
    set record [file join $root build records model_thd.dat]
    if {![file exists $record]} {
        fail "no $record, run make model-thd"
    }
    set lines [split [read_text $record] \n]
    if {![regexp {^# (units .*)$} [lindex $lines 1] -> header]} {
        fail "no column names in $record"
    }
    set names [regexp -all -inline {\S+} $header]
    set data "# model, tt fit, one unit, 1 kHz: vpp_mv thd_db gain_db\n"
    set count 0
    foreach line [lrange $lines 2 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            fail "unparsed line in $record: $line"
        }
        set row [dict create]
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                fail "unparsed line in $record: $line"
            }
            dict set row $name $word
        }
        if {[dict get $row units] == 1} {
            append data [format "%g %.3f %.4f\n" [dict get $row vpp_mv] [dict get $row thd_db] \
                [dict get $row gain_db]]
            incr count
        }
    }
    if {$count != 6} {
        fail "the model record holds $count one-unit points, not 6"
    }
    write_text [file join $out model_thd.dat] $data
    puts -nonewline $data
}

# ------------------------------------------------------------------------------
# THD against amplitude
# ------------------------------------------------------------------------------
# The -40 dB amplitude is interpolated in dB against log amplitude between the
# two points that bracket it.

proc crossing {points limit} {
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] vpp_low thd_low vpp_high thd_high
        if {$thd_low <= $limit && $thd_high > $limit} {
            set x [expr {log10($vpp_low) + ($limit - $thd_low) / ($thd_high - $thd_low) \
                * (log10($vpp_high) - log10($vpp_low))}]
            return [list [expr {pow(10, $x)}] $vpp_low $vpp_high]
        }
    }
    return {}
}

proc curve_thd {} {
    global out thd_points thd_max_db
    set data "# transistor thd bench, whole macro, extracted leaves: corner vpp_mv thd_db gain_db\n"
    set table [format "%-6s %8s %10s %10s %10s %10s\n" corner vpp_mv thd_db hd2_db hd3_db gain_db]
    set summary {}
    dict for {corner amplitudes} $thd_points {
        set folder [file join $out thd_$corner]
        set values [read_values $folder]
        set points {}
        foreach amplitude $amplitudes {
            set vpp [expr {2000.0 * $amplitude}]
            set where "THD at $corner, [format %g $vpp] mVpp"
            set thd  [figure $values thd $corner [list units 1 vin_pk $amplitude] $where]
            set gain [figure $values gain $corner [list units 1 vin_pk $amplitude] $where]
            set run thd/${corner}_units_1_vin_pk_$amplitude
            set hd2 [logged $folder $run hd2_db]
            set hd3 [logged $folder $run hd3_db]
            append table [format "%-6s %8g %10s %10s %10s %10s\n" $corner $vpp [shown $thd %.2f] \
                [shown $hd2 %.2f] [shown $hd3 %.2f] [shown $gain %.3f]]
            if {$thd ne "" && $gain ne ""} {
                append data [format "%s %g %.3f %.4f\n" $corner $vpp $thd $gain]
                lappend points $vpp $thd
            }
        }
        set found [crossing $points $thd_max_db]
        if {$found eq ""} {
            lappend summary thd_${corner}_40db_mvpp "not reached"
            append table "$corner: THD stays at or under $thd_max_db dB over the points that ran\n"
        } else {
            lassign $found vpp low high
            lappend summary thd_${corner}_40db_mvpp [format %.0f $vpp] \
                thd_${corner}_40db_bracket_mvpp "[format %g $low] to [format %g $high]"
            append table [format "%s: THD reaches %g dB at %.0f mVpp, between %g and %g mVpp\n" \
                $corner $thd_max_db $vpp $low $high]
        }
    }
    write_text [file join $out thd_amplitude.dat] $data
    write_text [file join $out thd_amplitude.txt] $table
    write_summary [file join $out thd_amplitude.summary] $summary
    puts -nonewline $table
}

# ------------------------------------------------------------------------------
# f0 against the reference current
# ------------------------------------------------------------------------------
# Sensitivity as the relative change of f0 from 80 to 120 nA over the relative
# change of iref, both relative to the 100 nA point.

proc curve_iref {} {
    global out iref_points
    set values [read_values [file join $out iref]]
    set table [format "%-6s %10s %10s %10s %14s\n" corner f0_80n_hz f0_100n_hz f0_120n_hz sensitivity]
    set summary {}
    foreach corner {tt slow fast} {
        set f0 {}
        foreach iref $iref_points {
            dict set f0 $iref [figure $values f0_1u $corner [list iref $iref] "f0 at $corner, iref $iref"]
        }
        set low [dict get $f0 80n]
        set mid [dict get $f0 100n]
        set high [dict get $f0 120n]
        if {$low eq "" || $mid eq "" || $high eq ""} {
            set sensitivity ""
        } else {
            set sensitivity [expr {(($high - $low) / $mid) / ((120.0 - 80.0) / 100.0)}]
        }
        append table [format "%-6s %10s %10s %10s %14s\n" $corner [shown $low %.1f] [shown $mid %.1f] \
            [shown $high %.1f] [shown $sensitivity %.3f]]
        lappend summary f0_${corner}_80n_hz $low f0_${corner}_100n_hz $mid f0_${corner}_120n_hz $high \
            f0_${corner}_iref_sensitivity [shown $sensitivity %.4f]
    }
    write_text [file join $out iref.txt] $table
    write_summary [file join $out iref.summary] $summary
    puts -nonewline $table
}

# ------------------------------------------------------------------------------
# Input common-mode range
# ------------------------------------------------------------------------------
# Gain at 1 kHz and THD at 200 mVpp from the thd bench with the driving
# stage's common mode shifted. The zero shift of tt and fast is the 200 mVpp
# point of the THD sweep. The range is the run of passing shifts around zero.

proc curve_cm {} {
    global out thd_max_db gain_limits_db
    set runs {}
    foreach folder [lsort [glob -nocomplain -directory $out cm*]] {
        if {[file isdirectory $folder]} {
            lappend runs {*}[read_values $folder]
        }
    }
    if {$runs eq ""} {
        fail "no common-mode sweep in $out, run make curve-cm"
    }
    foreach corner {tt fast} {
        if {[file exists [file join $out thd_$corner spec values.csv]]} {
            foreach entry [select [read_values [file join $out thd_$corner]] thd $corner {vin_pk 0.1}] {
                lappend runs [dict set entry vin_shift 0]
            }
            foreach entry [select [read_values [file join $out thd_$corner]] gain $corner {vin_pk 0.1}] {
                lappend runs [dict set entry vin_shift 0]
            }
        }
    }
    set table [format "%-6s %10s %10s %10s %s\n" corner shift_mv gain_db thd_db status]
    set summary {}
    foreach corner {tt slow fast} {
        set shifts {}
        foreach entry [select $runs thd $corner] {
            if {[dict exists $entry vin_shift]} {
                lappend shifts [format %g [dict get $entry vin_shift]]
            }
        }
        set shifts [lsort -real -unique $shifts]
        if {$shifts eq ""} {
            missing "common-mode sweep at $corner"
            continue
        }
        lassign [dict get $gain_limits_db $corner] gain_min gain_max
        set status {}
        set gains {}
        set thds {}
        foreach shift $shifts {
            set where "common-mode shift [format %+g [expr {1000 * $shift}]] mV at $corner"
            set gain [figure $runs gain $corner [list vin_shift $shift] $where]
            set thd  [figure $runs thd $corner [list vin_shift $shift] $where]
            set failed {}
            if {$gain eq "" || $thd eq ""} {
                set failed {no figure}
            } else {
                if {$gain < $gain_min || $gain > $gain_max} {
                    lappend failed gain
                }
                if {$thd > $thd_max_db} {
                    lappend failed thd
                }
            }
            dict set gains $shift $gain
            dict set thds $shift $thd
            dict set status $shift [expr {$failed eq "" ? "met" : "missed: [join $failed {, }]"}]
            append table [format "%-6s %+10g %10s %10s %s\n" $corner [expr {1000 * $shift}] \
                [shown $gain %.3f] [shown $thd %.2f] [dict get $status $shift]]
        }

        # Walk out from the zero shift on each side while every point is met
        set low ""
        set high ""
        set beyond_low ""
        set beyond_high ""
        if {[dict exists $status 0] && [dict get $status 0] eq "met"} {
            set low 0
            set high 0
            foreach shift [lsort -real -decreasing $shifts] {
                if {$shift >= 0} {
                    continue
                }
                if {[dict get $status $shift] ne "met"} {
                    set beyond_low $shift
                    break
                }
                set low $shift
            }
            foreach shift $shifts {
                if {$shift <= 0} {
                    continue
                }
                if {[dict get $status $shift] ne "met"} {
                    set beyond_high $shift
                    break
                }
                set high $shift
            }
        } else {
            missing "a met point at zero shift at $corner"
        }
        set mv {value {expr {$value eq "" ? "none" : [format %+g [expr {1000 * $value}]]}}}
        lappend summary cm_${corner}_met_from_mv [apply $mv $low] cm_${corner}_met_to_mv [apply $mv $high] \
            cm_${corner}_missed_below_mv [apply $mv $beyond_low] cm_${corner}_missed_above_mv [apply $mv $beyond_high]

        # Edge estimates, linear in the figure that missed between the last
        # met shift and the first missed one
        foreach {side met missed} [list low $low $beyond_low high $high $beyond_high] {
            if {$met eq "" || $missed eq "" || [dict get $gains $missed] eq "" || [dict get $thds $missed] eq ""} {
                continue
            }
            set edges {}
            foreach {name figures limits} [list gain $gains [list $gain_min $gain_max] thd $thds [list -inf $thd_max_db]] {
                set from [dict get $figures $met]
                set to [dict get $figures $missed]
                foreach limit $limits {
                    if {$limit eq "-inf" || ($from - $limit) * ($to - $limit) >= 0} {
                        continue
                    }
                    lappend edges [expr {$met + ($limit - $from) / ($to - $from) * ($missed - $met)}]
                }
            }
            if {$edges ne ""} {
                set edge [lindex [lsort -real [lmap e $edges {expr {abs($e - $met)}}]] 0]
                set edge [expr {$missed > $met ? $met + $edge : $met - $edge}]
                lappend summary cm_${corner}_edge_${side}_mv [format %+.0f [expr {1000 * $edge}]]
            }
        }
    }
    write_text [file join $out cm.txt] $table
    write_summary [file join $out cm.summary] $summary
    puts -nonewline $table
    foreach {name value} $summary {
        puts [format "%-32s = %s" $name $value]
    }
}

# ------------------------------------------------------------------------------
# Output offset over mismatch samples
# ------------------------------------------------------------------------------

proc statistics {numbers} {
    set count [llength $numbers]
    set sum 0.0
    foreach x $numbers {
        set sum [expr {$sum + $x}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    set worst 0.0
    foreach x $numbers {
        set squares [expr {$squares + ($x - $mean) ** 2}]
        if {abs($x) > abs($worst)} {
            set worst $x
        }
    }
    list $mean [expr {sqrt($squares / ($count - 1))}] $worst
}

proc curve_offset {} {
    global out offset_count
    set values [read_values [file join $out offset]]
    set table [format "%-6s %-22s %8s %10s %10s %10s\n" corner figure samples mean_mv sigma_mv worst_mv]
    set summary {}
    set ran 0
    foreach corner {tt slow fast} {
        foreach {row name} {out_offset_mismatch offset out_cm_mismatch cm_error} {
            set found [select $values $row $corner]
            if {[llength $found] == 0} {
                continue
            }
            set ran 1
            if {[llength $found] != $offset_count} {
                missing "[expr {$offset_count - [llength $found]}] of $offset_count samples of $row at $corner"
            }
            lassign [statistics [lmap entry $found {dict get $entry value}]] mean sigma worst
            append table [format "%-6s %-22s %8d %10.3f %10.3f %10.3f\n" $corner $row [llength $found] \
                $mean $sigma $worst]
            lappend summary ${name}_${corner}_mean_mv [format %.3f $mean] \
                ${name}_${corner}_sigma_mv [format %.3f $sigma] ${name}_${corner}_worst_mv [format %.3f $worst]
        }
    }
    if {!$ran} {
        missing "every offset sample"
    }
    write_text [file join $out offset.txt] $table
    write_summary [file join $out offset.summary] $summary
    puts -nonewline $table
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

file mkdir $out
switch -- [lindex $argv 0] {
    model  { model_thd }
    thd    { curve_thd }
    iref   { curve_iref }
    cm     { curve_cm }
    offset { curve_offset }
    default { fail "usage: tclsh records/curves.tcl model|thd|iref|cm|offset" }
}
if {$missing ne ""} {
    fail "[llength $missing] points missing or failed, written as failed in $out"
}
