# ==============================================================================
# noise_test.tcl : known answers for the output noise of noise.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench noise]
set control [splice::control $bench]

# ------------------------------------------------------------------------------
# Filter stand-in
# ------------------------------------------------------------------------------
# outp carries the thermal noise of 1 Mohm through a 100 Hz high-pass and a
# 3 kHz low-pass built from noiseless resistors and ideal buffers, and outn
# the flat noise of 10 kohm. vsp reaches outp at a gain of 0.1 so that the
# input-referred noise is defined.

proc standin {{noisy 1} {input Vsp} {selected 1} {requested 1}} {
    lassign [splice::selects $selected $requested 0] selects count
    set high [expr {1 / (2 * acos(-1) * 100 * 1e6)}]
    set low  [expr {1 / (2 * acos(-1) * 3e3 * 1e6)}]
    return "$input sp 0 dc 0 ac 1
Rwide  wide   0      1meg   noisy=$noisy
Eh     hin    0      wide   0      1
Ch     hin    hout   $high
Rh     hout   0      1meg   noisy=0
El     lin    0      hout   0      1
Rl     lin    lout   1meg   noisy=0
Cl     lout   0      $low
Bop    outp   0      V = v(lout) + 0.1 * v(sp)
Rflat  outn   0      10k    noisy=$noisy
Vdd    vdd    0      1.2
$selects$count"
}

# Output noise density squared of the stand-in at 27 C
proc density {frequency} {
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    set ratio [expr {pow($frequency / 100.0, 2)}]
    set shape [expr {$ratio / (1 + $ratio) / (1 + pow($frequency / 3e3, 2))}]
    return [expr {$kt4 * (1e6 * $shape + 1e4)}]
}

# Integrated from 10 Hz to 20 kHz, trapezoids on a fine log grid
proc total {} {
    set sum 0
    set steps 200000
    set ratio [expr {pow(2000.0, 1.0 / $steps)}]
    set frequency 10.0
    for {set step 0} {$step < $steps} {incr step} {
        set next [expr {$frequency * $ratio}]
        set sum [expr {$sum + ($next - $frequency) * ([density $frequency] + [density $next]) / 2}]
        set frequency $next
    }
    return [expr {sqrt($sum)}]
}

# ------------------------------------------------------------------------------
# Shaped and flat noise
# ------------------------------------------------------------------------------

set noise [total]
set run [splice::run "* noise, shaped" [standin] $control]
set figures [splice::figures $run]
splice::near "noise shaped vn_uv" $figures vn_uv [expr {1e6 * $noise}] [expr {0.005e6 * $noise}]
splice::near "noise shaped dr_db" $figures dr_db [expr {20 * log10(0.0707 / $noise)}] 0.05
splice::near "noise shaped units_selected" $figures units_selected 1 0
foreach {name frequency} {vn_10hz_nv 10 vn_100hz_nv 100 vn_1khz_nv 1e3 vn_10khz_nv 1e4} {
    set expected [expr {1e9 * sqrt([density $frequency])}]
    splice::near "noise shaped $name" $figures $name $expected [expr {0.002 * $expected}]
}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set run [splice::run "* noise, noiseless" [standin 0] $control]
splice::missing "noise noiseless dr_db" [splice::figures $run] dr_db vn_1khz_nv

set run [splice::run "* noise, input renamed" [standin 1 Vin] $control]
splice::refused "noise missing vsp vn_uv" [splice::figures $run] $run vn_uv "source vsp not in circuit"

foreach {selected requested} {4 3  3 4} {
    set run [splice::run "* noise, $selected selected for $requested" [standin 1 Vsp $selected $requested] $control]
    splice::missing "noise $selected for $requested dr_db" [splice::figures $run] dr_db units_selected
}

splice::summary noise
