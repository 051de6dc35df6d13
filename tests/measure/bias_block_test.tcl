# ==============================================================================
# bias_block_test.tcl : known answers for the figures of bias_block.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench bias_block]
set control [splice::control $bench]
set include [splice::bench bench.inc]
set probes  [splice::elements $bench XDUT Vinj Ivcm Vpdn]

# ------------------------------------------------------------------------------
# Bias block stand-in
# ------------------------------------------------------------------------------
# Every line holds its level. rsrc follows its level plus the inverting
# two-pole loop {gain f1 f2} driven from rsen, so the bench's loop gain is
# that loop's. A negative gain makes the loop positive at DC, and a negative
# f1 puts that pole in the right half-plane. vcm sits behind a source
# resistance rvcm, shunted by cvcm, and the resistor makes no noise where
# noisy is 0. The pin sinks the 100 nA reference and the n-finger draws 27 nA.

set typical {
    vsup 0.9  vcm 0.4512  vref 0.7215  rsrc 0.7218  vgb 0.4  vbn 0.35  vbp 0.6
    loop {1000 10 10e3}  iref 100n  rvcm 2meg  cvcm 0  noisy 1
}

proc standin {args} {
    set options [dict merge $::typical $args]
    set netlist ".subckt nelba_bias ibias pd vbp vbn vgb vcm rsrc rsen vdd vss\n"
    foreach node {vcm vref vgb vbn vbp} {
        if {[dict get $options $node] ne ""} {
            set at [expr {$node eq "vcm" ? "vcm_s" : $node}]
            append netlist "V$node $at vss [dict get $options $node]\n"
        }
    }
    append netlist "Rvcm vcm_s vcm [dict get $options rvcm] noisy=[dict get $options noisy]\n"
    append netlist "Cvcm vcm vss [dict get $options cvcm]\n"
    append netlist "Bd d vss V = v(rsen) - [dict get $options rsrc]\n"
    append netlist [splice::twopole loop d tout {*}[dict get $options loop]]
    append netlist "Brsrc rsrc vss V = [dict get $options rsrc] + v(tout)\n"
    append netlist "Vpin ibias vss 0.5\nRpd pd vss 1meg\n"
    append netlist ".ends nelba_bias\n"
    append netlist "Iref vdd iref [dict get $options iref]\nIpdn pdn 0 27n\n"
    append netlist ".param vsup = [dict get $options vsup]\n"
    append netlist [splice::elements $::include Vdd Viref]
    return "$netlist$::probes"
}

proc check {case figures expected tolerance} {
    foreach {name value} $expected {
        splice::near "bias_block $case $name" $figures $name $value $tolerance
    }
}

# Loop figures of {gain f1 f2}, the margin taken from a phase that starts
# at 0, or at -180 where the gain is negative
proc loop {gain f1 f2} {
    lassign [splice::margin [expr {abs($gain)}] $f1 $f2] ugf margin
    return [list \
        replica_dc_db   [expr {20 * log10(abs($gain) / hypot(1, 0.1 / $f1) / hypot(1, 0.1 / $f2))}] \
        replica_ugf_khz [expr {$ugf / 1e3}] \
        replica_pm_deg  [expr {$gain < 0 ? $margin - 180 : $margin}]]
}

# ------------------------------------------------------------------------------
# Errors above their targets, loop starting at 0 degrees
# ------------------------------------------------------------------------------

set run [splice::run "* bias_block, typical" [standin] $control]
set figures [splice::figures $run]
check "high levels" $figures {
    vcm_err_mv 1.2  vref_err_mv 1.5  vsrc_err_mv 0.3
    vgb_v 0.4  vbn_v 0.35  vbp_v 0.6  iref_na 100  nfinger_ratio 1.08
} 1e-4
check "high loop" $figures [loop 1000 10 10e3] 0.05

# A resistor alone: 4kTR over 10 Hz to 20 kHz at 27 C. ngspice's own
# integration of the noise lands within 0.15 % of it.
proc thermal_uv {r fp} {
    set kt4 [expr {4 * 1.380649e-23 * 300.15}]
    if {$fp eq ""} {
        return [expr {1e6 * sqrt($kt4 * $r * (20e3 - 10))}]
    }
    return [expr {1e6 * sqrt($kt4 * $r * $fp * (atan(20e3 / $fp) - atan(10 / $fp)))}]
}
set resistor [thermal_uv 2e6 ""]
check "resistive vcm" $figures [list vcm_rout_mohm 2 vcm_thermal_uv $resistor] 2e-3
check "resistive vcm" $figures [list vcm_noise_uv $resistor] [expr {2e-3 * $resistor}]
check "resistive vcm" $figures {vcm_noise_ratio 1} 2e-3

# ------------------------------------------------------------------------------
# Errors below their targets, loop starting at -180 degrees
# ------------------------------------------------------------------------------
# The right half-plane pole at 70 Hz, inside a loop negative at DC, leaves
# a stable loop whose margin is atan(fu / 70 Hz) - atan(fu / 10 kHz).

set run [splice::run "* bias_block, fast" [standin vsup 1.1 vcm 0.5475 vref 0.8792 rsrc 0.8788 \
    loop {-1000 -70 10e3} iref 50n] $control]
set figures [splice::figures $run]
check "low levels" $figures {
    vcm_err_mv -2.5  vref_err_mv -0.8  vsrc_err_mv -0.4  iref_na 50  nfinger_ratio 2.16
} 1e-4
check "low loop" $figures [loop -1000 -70 10e3] 0.05

# vcm shunted by 10 pF, a pole at 7.96 kHz inside the band
set fp [expr {1 / (2 * acos(-1) * 2e6 * 10e-12)}]
set run [splice::run "* bias_block, vcm with a pole" [standin cvcm 10p] $control]
set figures [splice::figures $run]
check "vcm with a pole" $figures [list vcm_rout_mohm [expr {2 / (1 + pow(10 / $fp, 2))}] \
    vcm_noise_ratio 1] 5e-3
check "vcm with a pole" $figures [list vcm_thermal_uv [thermal_uv 2e6 $fp]] [expr {2e-3 * [thermal_uv 2e6 $fp]}]

# A noiseless resistor: the ratio reads the missing noise
set run [splice::run "* bias_block, noiseless vcm" [standin noisy 0] $control]
set figures [splice::figures $run]
check "noiseless vcm" $figures [list vcm_rout_mohm 2 vcm_thermal_uv [thermal_uv 2e6 ""]] 2e-3
splice::near "bias_block noiseless vcm vcm_noise_ratio" $figures vcm_noise_ratio 0 0.01

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
# With the loop open, db() of a zero loop gain fails and the ngspice
# measure of the crossing then returns 0 Hz, which must go no further.

foreach {case loop} {"below 0 dB" {0.5 10 10e3} open {0 10 10e3}} {
    set run [splice::run "* bias_block, loop $case" [standin loop $loop] $control]
    set figures [splice::figures $run]
    foreach name {replica_pm_deg replica_ugf_khz} {
        splice::missing "bias_block loop $case $name" $figures $name vcm_err_mv
    }
}

set run [splice::run "* bias_block, loop of the wrong sign" [standin loop {-1000 10 10e3}] $control]
splice::missing "bias_block loop of the wrong sign replica_pm_deg" [splice::figures $run] replica_pm_deg vcm_err_mv

set run [splice::run "* bias_block, no reference" [standin iref 0] $control]
splice::missing "bias_block no reference nfinger_ratio" [splice::figures $run] nfinger_ratio loop_gain_db

set run [splice::run "* bias_block, no vref" [standin vref {}] $control]
splice::refused "bias_block missing vref vref_err_mv" [splice::figures $run] $run vref_err_mv "vector xdut.vref is not available"

splice::summary bias_block
