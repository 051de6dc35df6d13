# ==============================================================================
# thd_nodes_test.tcl : known answers for the node harmonics of thd_nodes.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set control [splice::control [splice::bench thd_nodes]]

# ------------------------------------------------------------------------------
# Node stand-ins
# ------------------------------------------------------------------------------
# bp and lp are 1 kHz tones with a third harmonic, each side carrying half
# about its common mode. The common mode of bp carries a 2 kHz term shaped as
# -bp^2 delayed by lag degrees, and that of lp a plain 2 kHz tone. Before
# 2.5 ms bp also carries a large 3 kHz tone, which the window must leave out.
proc standin {lag {sides {outp outn lpp lpn}} {selected 1}} {
    lassign [splice::selects $selected 1 0] selects count
    set phase 0.4
    set bp "0.2 * sin(2 * pi * 1k * time + $phase) + 0.0002 * sin(2 * pi * 3k * time + 1.1)\
        + (time < 2.5m ? 0.05 * sin(2 * pi * 3k * time) : 0)"
    set lp "0.15 * sin(2 * pi * 1k * time - 1.2) + 0.00075 * sin(2 * pi * 3k * time + 0.3)"
    set shift [expr {$lag * acos(-1) / 180.0}]
    set cbp "0.5 + 0.005 * cos(2 * (2 * pi * 1k * time + $phase) - $shift)"
    set clp "0.48 + 0.003 * cos(2 * pi * 2k * time + 0.7)"
    set netlist ""
    foreach {side common differential sign} [list outp $cbp $bp + outn $cbp $bp - \
            lpp $clp $lp + lpn $clp $lp -] {
        if {$side in $sides} {
            append netlist "B$side $side 0 V = $common $sign 0.5 * ($differential)\n"
        }
    }
    append netlist "Binp inp 0 V = 0.5 + 0.05 * sin(2 * pi * 1k * time)\n"
    append netlist "Binn inn 0 V = 0.5 - 0.05 * sin(2 * pi * 1k * time)\n"
    append netlist "$selects${count}Vdd vdd 0 1.2\n"
    return $netlist
}

# ------------------------------------------------------------------------------
# Known levels and a lag, then a lead
# ------------------------------------------------------------------------------
# bp: 200 mV with -60 dB of third harmonic, lp: 150 mV with -46.02 dB, and a
# 0.1 V input, so 6.02 dB of gain.

foreach {name lag} {lag 10 lead -25} {
    set run [splice::run "* thd_nodes, $name" [standin $lag] $control]
    set figures [splice::figures $run]
    splice::near "thd_nodes $name bp_hd3_db"     $figures bp_hd3_db -60.0 0.05
    splice::near "thd_nodes $name lp_hd3_db"     $figures lp_hd3_db [expr {20 * log10(0.005)}] 0.05
    splice::near "thd_nodes $name gain_db"       $figures gain_db [expr {20 * log10(2.0)}] 0.02
    splice::near "thd_nodes $name cm_bp_2f_mv"   $figures cm_bp_2f_mv 5.0 0.02
    splice::near "thd_nodes $name cm_lp_2f_mv"   $figures cm_lp_2f_mv 3.0 0.02
    splice::near "thd_nodes $name cm_bp_lag_deg" $figures cm_bp_lag_deg $lag 0.5
}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set run [splice::run "* thd_nodes, no lpn" [standin 10 {outp outn lpp}] $control]
set figures [splice::figures $run]
splice::refused "thd_nodes missing lpn lp_hd3_db" $figures $run lp_hd3_db "v(lpn)"

set run [splice::run "* thd_nodes, three units" [standin 30 {outp outn lpp lpn} 3] $control]
splice::missing "thd_nodes three units bp_hd3_db" [splice::figures $run] bp_hd3_db units_selected

splice::summary thd_nodes
