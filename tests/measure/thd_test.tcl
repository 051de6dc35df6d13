# ==============================================================================
# thd_test.tcl : known answers for the harmonic demodulation of thd_measure.inc
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench thd_measure.inc]
set control [splice::control $bench]
set demods  [splice::bsources $bench]

# ------------------------------------------------------------------------------
# Output stand-in
# ------------------------------------------------------------------------------
# Differential output and input as sums of tones {harmonic peak phase}, each
# side carrying half about a 0.6 V common mode. Before 2.5 ms a live output
# also carries a large 2 kHz tone, which the window must leave out.
proc tones {list} {
    set terms {}
    foreach {harmonic peak phase} $list {
        lappend terms "$peak * sin(2 * pi * [expr {$harmonic * 1000}] * time + $phase)"
    }
    return [join $terms " + "]
}

proc standin {output input {sides {outp outn}} {selected 1} {requested 1}} {
    lassign [splice::selects $selected $requested] selects count
    set early [expr {$output eq "0" ? 0 : "(time < 2.5m ? 0.05 * sin(2 * pi * 2k * time) : 0)"}]
    set netlist ""
    foreach {side sign} {outp + outn -} {
        if {$side in $sides} {
            append netlist "B$side $side 0 V = 0.6 $sign 0.5 * ($output + $early)\n"
        }
    }
    append netlist "Binp inp 0 V = 0.6 + 0.5 * ([tones $input])\n"
    append netlist "Binn inn 0 V = 0.6 - 0.5 * ([tones $input])\n"
    append netlist ".subckt selects vss\n$selects.ends selects\nXdut 0 selects\n"
    append netlist "${count}Vdd vdd 0 1.2\n"
    return $netlist
}

proc db {ratio} {
    return [expr {20 * log10($ratio)}]
}

# ------------------------------------------------------------------------------
# Five harmonics at unequal levels
# ------------------------------------------------------------------------------
# 200 mV fundamental, then -60, -50, -55 and -52 dB, each at its own phase.
# The 0.1 V input gives 6.02 dB of gain.

set levels {2 -60 3 -50 4 -55 5 -52}
set output [list 1 0.2 0.5]
set power 0
foreach {harmonic level} $levels {
    lappend output $harmonic [expr {0.2 * pow(10, $level / 20.0)}] [expr {0.3 * $harmonic}]
    set power [expr {$power + pow(10, $level / 10.0)}]
}
set run [splice::run "* thd, five harmonics" "[standin [tones $output] {1 0.1 0}]$demods" $control]
set figures [splice::figures $run]
splice::near "thd harmonics out_peak_mv" $figures out_peak_mv 200.0 0.1
splice::near "thd harmonics hd2_db"      $figures hd2_db -60.0 0.05
splice::near "thd harmonics hd3_db"      $figures hd3_db -50.0 0.05
splice::near "thd harmonics thd_db"      $figures thd_db [expr {10 * log10($power)}] 0.05
splice::near "thd harmonics gain_db"     $figures gain_db [db 2.0] 0.02
splice::near "thd harmonics units_selected" $figures units_selected 1 0

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
# A dead output has a differential of exactly zero, so the ratios are 0 / 0
# and the gain is the log of zero.

set run [splice::run "* thd, flat output" "[standin 0 {1 0.1 0}]$demods" $control]
set figures [splice::figures $run]
splice::missing "thd flat output thd_db"  $figures thd_db ici
splice::missing "thd flat output gain_db" $figures gain_db ici

set run [splice::run "* thd, no outn" "[standin [tones $output] {1 0.1 0} outp]$demods" $control]
set figures [splice::figures $run]
splice::refused "thd missing outn thd_db" $figures $run thd_db "node outn"

foreach {selected requested} {4 3  3 4  2 1} {
    set run [splice::run "* thd, $selected selected for $requested" "[standin [tones $output] {1 0.1 0} {outp outn} $selected $requested]$demods" $control]
    splice::missing "thd $selected for $requested thd_db" [splice::figures $run] thd_db units_selected
}

splice::summary thd
