# ==============================================================================
# gm_test.tcl : known answer for the unit transconductance of gm.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench gm]
set control [splice::control $bench]
set probes  [splice::elements $bench Xgm Eop Eon Vaop Vaon]

# ------------------------------------------------------------------------------
# Transconductor stand-in
# ------------------------------------------------------------------------------
# The differential input passes a 1 kHz RC pole, so at the 1 kHz point it
# is 0.7071 at -45 degrees. The outputs sink 60 nS and source 40 nS times
# that, so |i(vaop) - i(vaon)| / 2 is 0.7071 x 50 nS. The inputs stand for
# the include's drive stage at vin_ac = 1.

set standin ".subckt nelba_gm inp inn outp outn senp senn vcm vbp vbn vgb u1 u2 u34 vdd vss
Ediff  diff   vss    inp    inn    1
Rpole  diff   lag    1k
Cpole  lag    vss    [expr {1 / (2 * acos(-1) * 1e3 * 1e3)}]
Gop    outp   vss    lag    vss    60n
Gon    outn   vss    lag    vss    -40n
.ends nelba_gm
Vsp    sp     0      dc 0.6 ac 0.5
Vsn    sn     0      dc 0.6 ac -0.5
Rsp    sp     inp    10k
Rsn    sn     inn    10k
Vvcm   vcm    0      0.6
"

set run [splice::run "* gm, pole and unequal halves" "$standin$probes" $control]
splice::near "gm halves gm_unit_ns" [splice::figures $run] gm_unit_ns [expr {50 * sqrt(0.5)}] 0.01

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set renamed [string map {"Vaon " "Vaon2 "} $probes]
set run [splice::run "* gm, ammeter renamed" "$standin$renamed" $control]
splice::refused "gm missing Vaon gm_unit_ns" [splice::figures $run] $run gm_unit_ns "vector i(vaon) is not available"

splice::summary gm
