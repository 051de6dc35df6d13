# ==============================================================================
# gm_test.tcl : known answer for the unit transconductance of gm.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench gm]
set control [splice::control $bench]
set probes  [splice::elements $bench Xgm Eop Eon Vaop Vaon]
set include  [splice::bench bench.inc]
set controls ".param vsup = 1.2\n.param units = 1\n[splice::funcs $include][splice::elements $include Vdd Vcu2 Vcu34]"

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

set run [splice::run "* gm, pole and unequal halves" "$standin$controls$probes" $control]
splice::near "gm halves gm_unit_ns" [splice::figures $run] gm_unit_ns [expr {50 * sqrt(0.5)}] 0.01
splice::near "gm halves units_selected" [splice::figures $run] units_selected 1 0

# Units 1, 3 and 4 selected where one unit is measured
set three [string map {".param units = 1" ".param units = 3"} $controls]
set run [splice::run "* gm, three units" "$standin$three$probes" $control]
splice::missing "gm three units gm_unit_ns" [splice::figures $run] gm_unit_ns units_selected

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set renamed [string map {"Vaon " "Vaon2 "} $probes]
set run [splice::run "* gm, ammeter renamed" "$standin$controls$renamed" $control]
splice::refused "gm missing Vaon gm_unit_ns" [splice::figures $run] $run gm_unit_ns "vector i(vaon) is not available"

splice::summary gm
