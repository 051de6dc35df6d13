# ==============================================================================
# bias_test.tcl : known answers for the bias block figures of bias_lines.inc
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench bias_lines.inc]
set control [splice::control $bench]
set include [splice::bench bench.inc]
set probes  [splice::elements $bench XDUT Vinj Vpwr Rpwr Vpdn Vpdp Vpsg \
    Vddc Vco Vcc Vcp Vcn Vcg Xcap Vloads]
set supply  ".param vsup = 1.2\n.param loads = 4\n[splice::elements $include Vdd Viref]"

# ------------------------------------------------------------------------------
# Bias block stand-in
# ------------------------------------------------------------------------------
# Each line {pd run tau} holds its power-down level while pd is high and
# settles from it to the running level from 10 us, exponentially with tau.
# The operating point sees pd low at time 0 and so the running level.
# Trapezoids added after settling give the overshoots, the last exits and
# the vgb step response. vgb also sits 1 mV high from 50 to 65 us, so that
# its running level is 0.401 V against 0.4 V at the operating point.
# rsrc follows its level plus the inverting two-pole loop {gain f1 f2}
# driven from rsen, so the bench's loop gain is that loop's.

set lines {
    vbn  {0.02  0.35   2u}
    vbp  {1.19  0.75   1u}
    vgb  {0.005 0.4    3u}
    vcm  {0.003 0.6012 4u}
    vref {0.002 0.9615 2.5u}
    rsrc {0.0023 0.9618 2.5u}
    dn   {0.1   0.5    1u}
    nb   {0.05  0.3    1u}
    tail {1.2   1.0    1u}
}
set bumps {
    vbn "0 0 30u 0 32u 7m 36u 7m 38u 0"
    vbp "0 0 20u 0 22u -11.25m 26u -11.25m 28u 0"
    vgb "0 0 40u 0 42u 12m 46u 12m 48u 0 49u 0 50u 1m 65u 1m 65.5u 0 70u 0
         71u 2.5m 74u 2.5m 80u 2m 85u 2m 86u -0.6m 90u -0.6m 95u 0"
}
set loop {1000 10 10e3}

proc standin {args} {
    set options [dict merge [dict create loop $::loop drop {} stuck {} iref 100n] $args]
    set netlist ".subckt nelba_bias ibias pd vbp vbn vgb vcm rsrc rsen vdd vss\n"
    foreach {node levels} $::lines {
        if {$node in [dict get $options drop]} {
            continue
        }
        lassign $levels pd run tau
        set since "(time > 0 ? max(time - 10u, 0) : 1)"
        set level "(v(pd) > 0.6 ? $pd : $run + [expr {$pd - $run}] * exp(-$since / $tau))"
        if {[dict exists $::bumps $node] && $node ni [dict get $options stuck]} {
            append netlist "Vb$node b$node vss pwl([string map {\n " "} [dict get $::bumps $node]])\n"
            append level " + v(b$node)"
        }
        if {$node in [dict get $options stuck]} {
            set level $run
        }
        if {$node eq "rsrc"} {
            append netlist "Bd d vss V = v(rsen) - $level\n"
            append netlist [splice::twopole loop d tout {*}[dict get $options loop]]
            append level " + v(tout)"
        }
        append netlist "B$node $node vss V = $level\n"
    }
    append netlist "Vpin ibias vss pwl(0 0.05 10u 0.05 12u 0.9 13u 0.55)\n"
    append netlist "Iblock vdd vss pwl(0 200n 5u 200n 5.5u 20n 10u 20n 10.01u 1u 55u 1u 56u 300n)\n"
    append netlist ".ends nelba_bias\n"

    append netlist ".subckt nelba_gm inp inn outp outn senp senn vcm vbp vbn vgb u1 u2 u34 vdd vss\n"
    append netlist "Cvcm vcm vss 0.1p\nCvbp vbp vss 0.2p\nCvbn vbn vss 0.3p\nCvgb vgb vss 0.4p\n"
    append netlist ".ends nelba_gm\n"
    append netlist "Iref vdd iref [dict get $options iref]\n"
    append netlist "Ipdn pdn 0 27n\nIpdp 0 pdp 48n\nIpsg psg 0 97n\n"
    return "$netlist$::supply\n$::probes"
}

proc check {case figures expected tolerance} {
    foreach {name value} $expected {
        splice::near "bias $case $name" $figures $name $value $tolerance
    }
}

# ------------------------------------------------------------------------------
# Known levels, settling, steps, loop and line capacitance
# ------------------------------------------------------------------------------
# The reference is 100 nA and the block draws 20 nA powered down, 300 nA
# running. The fingers draw 27, 48 and 97 nA.

set run [splice::run "* bias, known" [standin] $control]
set figures [splice::figures $run]
check levels $figures {
    vbn_pd_mv 20  vgb_pd_mv 5  vcm_pd_mv 3  vref_pd_mv 2
    vbn_v 0.35  vbp_v 0.75  vgb_v 0.401  vcm_v 0.6012  vref_v 0.9615
    vrsrc_v 0.9618  vbp_pd_v 1.19  vpin_pd_v 0.05  vpin_v 0.55
    vdn_v 0.5  vnb_v 0.3  vtail_v 1.0  vpin_wake_max_v 0.9
} 1e-5
check errors $figures {
    vcm_err_mv 1.2  vref_err_mv 1.5  vsrc_err_mv 0.3  vgb_op_err_mv -1.0
    vgb_overshoot_mv 11.0  vgb_step_mv 2.0
} 0.005
check currents $figures {
    i_pd_na 120  i_block_na 300  i_nfinger_na 27  i_pfinger_na 48
    i_pair_half_na 97
} 0.05
check ratios $figures {
    p_block_uw 0.36  nfinger_ratio 1.08  pfinger_ratio 0.96
} 0.0005
check percent $figures [list \
    vbn_overshoot_pct 2.0  vbp_undershoot_pct 1.5 \
    vgb_overshoot_pct [expr {(0.412 / 0.401 - 1) * 100}] \
    vgb_step_overshoot_pct 25.0  vgb_release_undershoot_pct 30.0] 0.01
check settling $figures [list \
    t_settle_vbn_us 27.0  t_settle_vbp_us [expr {28 - 2 / 1.5 - 10}] \
    t_settle_vgb_us [expr {48 - 2 * 5.01 / 12 - 10}] \
    t_settle_vcm_us [expr {4 * log(0.5982 / 0.006012)}] \
    t_settle_vcm_1mv_us [expr {4 * log(0.5982 / 0.001)}] \
    t_settle_vref_us [expr {2.5 * log(0.9595 / 0.009615)}]] 0.05
check capacitance $figures {
    c_vcm_pf 0.4  c_vbp_pf 0.8  c_vbn_pf 1.2  c_vgb_pf 1.6
} 0.001

lassign [splice::margin {*}$loop] ugf margin
set degrees [expr {180 / acos(-1)}]
lassign $loop gain f1 f2
check loop $figures [list \
    replica_dc_gain_db [expr {20 * log10($gain / hypot(1, 0.1 / $f1) / hypot(1, 0.1 / $f2))}] \
    replica_dc_phase_deg [expr {-$degrees * (atan(0.1 / $f1) + atan(0.1 / $f2))}] \
    replica_pm_deg $margin] 0.05
splice::near "bias loop replica_ugf_khz" $figures replica_ugf_khz [expr {$ugf / 1e3}] [expr {0.01 * $ugf / 1e3}]

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set run [splice::run "* bias, loop below 0 dB" [standin loop {0.5 10 10e3}] $control]
set figures [splice::figures $run]
splice::missing "bias loop never crosses replica_pm_deg" $figures replica_pm_deg replica_dc_gain_db
splice::near "bias loop never crosses c_vbn_pf" $figures c_vbn_pf 1.2 0.001

set run [splice::run "* bias, loop of the wrong sign" [standin loop {-1000 10 10e3}] $control]
splice::missing "bias loop of the wrong sign replica_pm_deg" [splice::figures $run] replica_pm_deg replica_dc_gain_db

set run [splice::run "* bias, vbn never moves" [standin stuck vbn] $control]
splice::missing "bias vbn never leaves t_settle_vbn_us" [splice::figures $run] t_settle_vbn_us vbn_v

set run [splice::run "* bias, no vref" [standin drop vref] $control]
splice::missing "bias missing vref vref_err_mv" [splice::figures $run] vref_err_mv vbn_v

set run [splice::run "* bias, no reference" [standin iref 0] $control]
splice::missing "bias no reference nfinger_ratio" [splice::figures $run] nfinger_ratio iref_a

splice::summary bias
