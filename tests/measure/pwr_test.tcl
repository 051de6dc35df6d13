# ==============================================================================
# pwr_test.tcl : known answers for the power switch timing of pwr.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench   [splice::bench pwr]
set control [splice::control $bench]
set drive   ".param vdd = 0.9\n[splice::elements $bench .param Vdd Ven Ren Xdut]"

# ------------------------------------------------------------------------------
# Power switch stand-in
# ------------------------------------------------------------------------------
# en rises at 2 us (t_en 2.0005 us). pd, rst_n and u34 are ramps {from to
# start stop}, levels in units of vdd and times in us. vddl rises from 0 to
# its level in units of vdd exponentially {start tau level}. The logic
# inputs and the unused outputs go to vss through 1 Mohm.

set ramps {
    pd    {1 0 2.02 2.04}
    rst_n {0 1 10.0 10.01}
    u34   {0 1 10.02 10.04}
}
set vddl  {2.03 0.5 1}

proc standin {ramps vddl} {
    set netlist ".subckt nelba_pwr en pd u1 vddl rst_n iso logic_hold logic_u2 logic_u34 logic_rdy\n"
    append netlist "+ hold u2 u34 rdy vdd vss\n"
    dict for {node ramp} $ramps {
        lassign $ramp from to start stop
        append netlist "V$node $node vss pwl(0 {$from * vdd} ${start}u {$from * vdd} ${stop}u {$to * vdd})\n"
    }
    lassign $vddl start tau level
    append netlist "Bvddl vddl vss V = $level * v(vdd) * (1 - exp(-max(time - ${start}u, 0) / ${tau}u))\n"
    foreach port {u1 iso logic_hold logic_u2 logic_u34 logic_rdy hold u2 rdy} {
        append netlist "R$port $port vss 1meg\n"
    }
    append netlist ".ends nelba_pwr\n"
    return "$netlist$::drive"
}

proc check {case figures expected} {
    foreach {name value} $expected {
        splice::near "pwr $case $name" $figures $name $value 0.002
    }
}

# ------------------------------------------------------------------------------
# Events after their references
# ------------------------------------------------------------------------------
# vddl comes within 1 % of vdd 0.5 us x ln(100) after it starts.

set run [splice::run "* pwr, in order" [standin $ramps $vddl] $control]
check "in order" [splice::figures $run] [list \
    d_us      8.0045 \
    t_vddl_us [expr {2.03 + 0.5 * log(100) - 2.0005}] \
    t_pd_ns   29.5 \
    t_u34_ns  25.0]

# ------------------------------------------------------------------------------
# Events before their references
# ------------------------------------------------------------------------------
# Every event comes before the one it is timed from, so each figure is
# negative.

set early {
    pd    {1 0 1.02 1.04}
    rst_n {0 1 1.5 1.51}
    u34   {0 1 1.2 1.22}
}
set run [splice::run "* pwr, reversed" [standin $early {0.2 0.1 1}] $control]
check reversed [splice::figures $run] [list \
    d_us      -0.4955 \
    t_vddl_us [expr {0.2 + 0.1 * log(100) - 2.0005}] \
    t_pd_ns   -970.5 \
    t_u34_ns  -295.0]

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set run [splice::run "* pwr, pd stuck" [standin [dict replace $ramps pd {1 1 2.02 2.04}] $vddl] $control]
splice::missing "pwr pd stuck high t_pd_ns" [splice::figures $run] t_pd_ns t_en

set run [splice::run "* pwr, vddl short" [standin $ramps {2.03 0.5 0.985}] $control]
splice::missing "pwr vddl short of 1 % t_vddl_us" [splice::figures $run] t_vddl_us t_en

set run [splice::run "* pwr, rst_n stuck" [standin [dict replace $ramps rst_n {0 0 10.0 10.01}] $vddl] $control]
splice::missing "pwr rst_n stuck low d_us" [splice::figures $run] d_us t_en

set run [splice::run "* pwr, u34 stuck" [standin [dict replace $ramps u34 {0 0 10.02 10.04}] $vddl] $control]
splice::missing "pwr u34 stuck low t_u34_ns" [splice::figures $run] t_u34_ns t_en

splice::summary pwr
