# ==============================================================================
# ac_top_test.tcl : known answers for the whole macro's ac bench
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]
source [file join $splice::root scripts ac_top_lib.tcl]

set control [splice::control [splice::bench ac_top]]
set folder  [fileutil::maketempdir]

proc write_rows {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc fails {case script words} {
    set status [catch {uplevel 1 $script} message]
    splice::result $case [expr {$status && [string match "*$words*" $message]}] \
        "expected an error naming \"$words\", got: $message"
}

# ------------------------------------------------------------------------------
# Held state
# ------------------------------------------------------------------------------
# Only the logic's nodes are held, at their values in the last row; branch
# currents and other blocks' nodes are left free.

set state [write_rows state.txt [join {
    "time xdut.xctrl_net5 xdut.xcore.outp vdd#branch xdut.xctrl.x1.net4 xdut.xctrl_sync_0"
    "1.49e-04 0.1 0.5 -1e-06 0.2 0.3"
    "1.50e-04 1.0 0.5 -1e-06 0.0 1.0"
} \n]]
set held [ac_top::held_sources [ac_top::last_row $state] xdut.xctrl]
splice::result "ac_top held count" [expr {[llength $held] == 3}] "[llength $held] sources: $held"
splice::result "ac_top held values" \
    [expr {$held eq [list "Vheld1 xdut.xctrl_net5 0 1.0" "Vheld2 xdut.xctrl.x1.net4 0 0.0" "Vheld3 xdut.xctrl_sync_0 0 1.0"]}] \
    "sources: $held"

set ragged [write_rows ragged.txt "time xdut.xctrl_net5\n1.5e-04 1.0 0.2\n"]
fails "ac_top ragged row" {ac_top::last_row $ragged} "2 names and 3 values"
set empty [write_rows empty.txt "time xdut.xctrl_net5\n"]
fails "ac_top no row" {ac_top::last_row $empty} "holds no result"

# The largest holding current, whatever its sign
set currents [write_rows held.txt "v(rdy) vheld1#branch vheld2#branch vdd#branch\n1.0 1e-12 -3e-11 -5e-06\n"]
set worst [ac_top::held_current [ac_top::last_row $currents]]
splice::result "ac_top held current" [expr {abs($worst - 3e-11) < 1e-15}] "worst = $worst"
set none [write_rows none.txt "v(rdy) vdd#branch\n1.0 -5e-06\n"]
fails "ac_top no holding source" {ac_top::held_current [ac_top::last_row $none]} "no holding source"

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# A gm-C biquad of two B-source transconductors on 10 pF at f0 = 2 kHz with
# Q = 2 and a 20 dB peak, as in the ac test, with the macro's en and rdy
# pins standing in. rdy low must stop the deck before any figure.

set g0 [expr {2 * acos(-1) * 2e3 * 10e-12}]
proc standin {rdy {selected 1} {requested 1}} {
    lassign [splice::selects $selected $requested 0] selects count
    return ".param vsup = 1.2
.subckt selects
$selects.ends selects
Xdut selects
$count
Vdd    vdd    0      1.2
Ven    en     0      pwl(0 0 1u 1.2)
Vrdy   rdy    0      [expr {$rdy * 1.2}]
Vsp    sp     0      dc 0 ac 0.5
Vsn    sn     0      dc 0 ac -0.5
Vvcm   vcm    0      0.6
Bbp    0      bp     I = $::g0 * (5 * (v(sp) - v(sn)) - 0.5 * v(bp) - v(lp))
Cbp    bp     0      10p
Blp    0      lp     I = $::g0 * v(bp)
Clp    lp     0      10p
Eop    outp   vcm    bp 0 0.5
Eon    outn   vcm    bp 0 -0.5
"
}

set run [splice::run "* ac_top, biquad" [standin 1] $control]
set figures [splice::figures $run]
splice::near "ac_top ready"     $figures ready 1.0 1e-6
splice::near "ac_top f0_1u_hz"  $figures f0_1u_hz 2000 2
splice::near "ac_top gpk_1u_db" $figures gpk_1u_db 20.0 0.01
splice::near "ac_top q_1u"      $figures q_1u 2.0 0.01
splice::near "ac_top units_selected" $figures units_selected 1 0

set run [splice::run "* ac_top, rdy low" [standin 0] $control]
set figures [splice::figures $run]
splice::missing "ac_top rdy low f0_1u_hz" $figures f0_1u_hz ready
splice::says "ac_top rdy low message" $run "did not settle"

foreach {selected requested} {4 1  3 1} {
    set run [splice::run "* ac_top, $selected selected for $requested" [standin 1 $selected $requested] $control]
    splice::missing "ac_top $selected for $requested f0_1u_hz" [splice::figures $run] f0_1u_hz units_selected
}

file delete -force $folder
splice::summary ac_top
