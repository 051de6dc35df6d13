# ==============================================================================
# ac_test.tcl : known answers for centre frequency, gain and Q of ac.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench    [splice::bench ac]
set control  [splice::control $bench]
set include  [splice::bench bench.inc]
set controls [splice::funcs $include][splice::elements $include Vdd Vcu2 Vcu34 Rcu2 Rcu34]

# ------------------------------------------------------------------------------
# Filter stand-in
# ------------------------------------------------------------------------------
# A gm-C biquad of two B-source transconductors on 10 pF. The unit count
# n = 1 + u2 + 2 u34 comes from the DC of the bench's control sources, so
# gm = n g0 and f0 = 2 kHz n. The damping gm, g0 (2/9 + 5/18 n), gives Q = 2
# and a 20 dB peak at one unit, Q = 54/19 and 23.05 dB at three, Q = 3 and
# 23.52 dB at four. The inputs stand for the include's drive stage at
# vin_ac = 1.

set g0 [expr {2 * acos(-1) * 2e3 * 10e-12}]

proc standin {{output bp} {controls ""}} {
    if {$controls eq ""} {
        set controls $::controls
    }
    set units "(1 + v(cu2s) / 1.2 + 2 * v(cu34s) / 1.2)"
    return ".param vsup = 1.2
.param units = 1
$controls
Vsp    sp     0      dc 0 ac 0.5
Vsn    sn     0      dc 0 ac -0.5
Vvcm   vcm    0      0.6
Vvgb   vgb    0      0.4
Bbp    0      bp     I = $::g0 * ($units * 5 * (v(sp) - v(sn)) - (2 / 9 + 5 / 18 * $units) * v(bp) - $units * v(lp))
Cbp    bp     0      10p
Blp    0      lp     I = $::g0 * $units * v(bp)
Clp    lp     0      10p
Eop    outp   vcm    $output 0 0.5
Eon    outn   vcm    $output 0 -0.5
"
}

# -3 dB edges of a second-order band-pass
proc edges {f0 q} {
    set root [expr {sqrt(1 + 1 / (4.0 * $q * $q))}]
    return [list [expr {$f0 * ($root - 1 / (2.0 * $q))}] [expr {$f0 * ($root + 1 / (2.0 * $q))}]]
}

# ------------------------------------------------------------------------------
# One, four and three units
# ------------------------------------------------------------------------------

set run [splice::run "* ac, biquad" [standin] $control]
set figures [splice::figures $run]
foreach {units f0 q gain} [list 1u 2000 2 10.0  4u 8000 3 15.0  3u 6000 [expr {54 / 19.0}] [expr {270 / 19.0}]] {
    lassign [edges $f0 $q] low high
    splice::near "ac $units f0_${units}_hz"  $figures f0_${units}_hz  $f0   [expr {0.001 * $f0}]
    splice::near "ac $units gpk_${units}_db" $figures gpk_${units}_db [expr {20 * log10($gain)}] 0.01
    splice::near "ac $units flo_${units}_hz" $figures flo_${units}_hz $low  [expr {0.002 * $low}]
    splice::near "ac $units fhi_${units}_hz" $figures fhi_${units}_hz $high [expr {0.002 * $high}]
    splice::near "ac $units q_${units}"      $figures q_${units}      $q    [expr {0.005 * $q}]
}
splice::near "ac ratio f0_ratio" $figures f0_ratio 4.0 0.004
splice::near "ac ratio f0_ratio_3u" $figures f0_ratio_3u 3.0 0.003
foreach {units count} {1u 1 4u 4 3u 3} {
    splice::near "ac selects selected_$units" $figures selected_$units $count 0
}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
# The low-pass output has no phase zero and only one -3 dB crossing.

set run [splice::run "* ac, low-pass" [standin lp] $control]
set figures [splice::figures $run]
splice::missing "ac low-pass f0_1u_hz" $figures f0_1u_hz gpk_1u_db
splice::missing "ac low-pass q_1u"     $figures q_1u vsupply
splice::missing "ac low-pass f0_ratio" $figures f0_ratio gpk_4u_db

set run [splice::run "* ac, flat output" [standin 0] $control]
set figures [splice::figures $run]
splice::missing "ac flat output q_1u"     $figures q_1u vsupply
splice::missing "ac flat output f0_ratio" $figures f0_ratio vsupply

# A renamed select source leaves the checks nothing to read, so no unit
# count is measured.
set renamed [string map {"Vcu34 " "Vcu4 "} $controls]
set run [splice::run "* ac, control renamed" [standin bp $renamed] $control]
splice::missing "ac control renamed f0_1u_hz" [splice::figures $run] f0_1u_hz vsupply
splice::missing "ac control renamed f0_4u_hz" [splice::figures $run] f0_4u_hz vsupply



splice::summary ac
