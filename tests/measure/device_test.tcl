# ==============================================================================
# device_test.tcl : known answers for the demodulated figures of device.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench device]
set control [splice::control $bench]
set probes  "[splice::elements $bench Xgm Eop Eon Vaop Vaon][splice::bsources $bench]"

# The probe-device figures (id_na, gmb_id, n_slope, i_offsw_pa, i_off_pa,
# off_on_ppm) are read from kit model instances and are not covered here.
# Their part of the script fails in these decks and the transient part
# still runs.

# ------------------------------------------------------------------------------
# Transconductor stand-in
# ------------------------------------------------------------------------------
# Each output sinks the given current {harmonic peak phase}, of opposite
# sign on the two sides. Unit 1's source sits at 0.85 V with a 50 mV tone,
# its drains at 0.6 V with tones of their own. Before 2 ms both drains sit
# 0.1 V higher, which the window must leave out.

proc tones {list} {
    set terms {0}
    foreach {harmonic peak phase} $list {
        lappend terms "$peak * sin(2 * pi * [expr {$harmonic * 1000}] * time + $phase)"
    }
    return [join $terms " + "]
}

proc standin {current d1 d2 {drop {}}} {
    set early "(time < 2m ? 0.1 : 0)"
    set netlist ".subckt nelba_unit vss\n"
    append netlist "Bsrc src vss V = 0.85 + [tones {1 0.05 0}]\n"
    foreach {node peak} [list d1 $d1 d2 $d2] {
        if {$node ni $drop} {
            append netlist "B$node $node vss V = 0.6 + $early + [tones [list 1 $peak 0]]\n"
        }
    }
    append netlist ".ends nelba_unit\n"
    append netlist ".subckt nelba_gm inp inn outp outn senp senn vcm vbp vbn vgb u1 u2 u34 vdd vss\n"
    append netlist "X1 vss nelba_unit\n"
    append netlist "Bop outp vss I = [tones $current]\n"
    append netlist "Bon outn vss I = -([tones $current])\n"
    append netlist ".ends nelba_gm\n"
    append netlist "Vdd vdd 0 1.2\nVvcm vcm 0 0.6\n"
    append netlist "Vsp sp 0 sin(0.6 0.05 1k)\nVsn sn 0 sin(0.6 -0.05 1k)\n"
    return "$netlist$::probes"
}

# ------------------------------------------------------------------------------
# Lowest source-drain voltage on d1, then on d2
# ------------------------------------------------------------------------------
# 10 nA a side with a 3 kHz tone at 2 %: 20 nA differential over the 0.1 V
# peak input and its factor of 2 give 100 nS. The drain tone adds to the
# source's, so vsd = 0.25 V - (peak - 0.05 V) at its lowest.

set current {1 10n 0.4 3 0.2n 1.1 2 0.5n 0}
foreach {lowest d1 d2 vsd} {d1 0.17 0.12 0.13  d2 0.12 0.16 0.14} {
    set run [splice::run "* device, lowest $lowest" [standin $current $d1 $d2] $control]
    set figures [splice::figures $run]
    splice::near "device lowest $lowest hd3_pct"    $figures hd3_pct 2.0 0.002
    splice::near "device lowest $lowest gm_unit_ns" $figures gm_unit_ns 100.0 0.05
    splice::near "device lowest $lowest vsd_peak_v" $figures vsd_peak_v $vsd 1e-4
    splice::near "device lowest $lowest vfb_v"      $figures vfb_v 0.25 1e-6
    splice::near "device lowest $lowest tail_v"     $figures tail_v 0.35 1e-6
}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set run [splice::run "* device, no output current" [standin {} 0.17 0.12] $control]
splice::missing "device flat output hd3_pct" [splice::figures $run] hd3_pct ic1

set run [splice::run "* device, no d2" [standin $current 0.17 0.12 d2] $control]
splice::refused "device missing d2 vsd_peak_v" [splice::figures $run] $run vsd_peak_v "node xgm.x1.d2"

splice::summary device
