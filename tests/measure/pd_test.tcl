# ==============================================================================
# pd_test.tcl : known answers for the power-down currents of pd.sp
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set bench    [splice::bench pd]
set control  [splice::control $bench]
set ammeters {Vdda Vddb Vddp Vin2 Vainp Vainn Vaib Vml}
set supply   ".param vsup = 1.2\n.param vin_hold = 0.45\n[splice::elements [splice::bench bench.inc] Vdd]"

# ------------------------------------------------------------------------------
# Stand-in of the macro and of its blocks on split supplies
# ------------------------------------------------------------------------------
# Every current is drawn as the real block draws it, so each ammeter keeps
# the bench's own orientation. Up to 90 us each current is ten times its
# level, which a window starting too early would see. The logic draws a
# 24 nA square wave at the clock period, 12 nA over the three whole periods
# of the window. Probed nodes are PWL peaks {time volts}, with the highest
# one before the 100 us window.

set currents {
    Iblock  vdd    0      150n
    Icore   vdda   0      40n
    Ibias   vddb   0      25n
    Iref    vddb   ibsrc  100n
    Iswitch vddp   0      30n
    Iinp    vinp2  0      3n
    Iinn    vinn2  0      5n
}

proc peaks {list} {
    set points "0 0"
    foreach {time volts} $list {
        append points " [expr {$time - 5}]u 0 ${time}u $volts [expr {$time + 5}]u 0"
    }
    return "pwl($points)"
}

proc standin {probes {drop {}} {closed {0 0 0}}} {
    lassign $closed u1 u2 u34
    set netlist ".subckt nelba_in vss\n"
    foreach node {x1_src x1_d1} {
        if {$node ni $drop} {
            append netlist "V$node $node vss [peaks [dict get $probes $node]]\n"
        }
    }
    append netlist ".ends nelba_in\n"
    append netlist ".subckt nelba_core vss\nXin vss nelba_in\n.ends nelba_core\n"
    append netlist ".subckt nelba_top inp inn outp outn vcm ibias en clk units0 units1 rdy vdd vss\n"
    append netlist "Xcore vss nelba_core\n"
    append netlist "Voutp outp vss [peaks [dict get $probes outp]]\n"
    append netlist "Vvddl vddl vss [peaks [dict get $probes vddl]]\n"
    foreach node {u1 u2 u34} {
        append netlist "Vsel$node $node vss [expr {[set $node] * 1.2}]\n"
    }
    append netlist ".ends nelba_top\n"
    append netlist "[splice::elements $::bench Xdut]$::supply\n"

    foreach {name from to level} $::currents {
        set high [expr {10 * [string trimright $level n]}]n
        append netlist "$name $from $to pwl(0 $high 90u $high 95u $level)\n"
    }
    append netlist "Vpin ibias2 0 0.3\n"
    append netlist "Vswitch vddp vddl2 0\n"
    append netlist "Ilogic vddc2 0 pulse(0 24n 5u 1n 1n 15.2578u 30.5176u)\n"
    foreach name $::ammeters {
        if {$name ni $drop} {
            append netlist [splice::elements $::bench $name]
        }
    }
    return $netlist
}

# ------------------------------------------------------------------------------
# Averages, and the highest peak first, then last
# ------------------------------------------------------------------------------

set averages {
    i_pd_na 150  i_analog_na 165  i_bias_na 125  i_core_na 40  i_logic_na 12
    i_switch_na 30  i_ibias_pin_na 100  i_inp_na 3  i_inn_na 5
}
foreach {order probes} {
    first {x1_src {50 0.44 120 0.38 170 0.33}  x1_d1 {50 0.3 120 0.25 170 0.2}
           outp   {50 0.6 120 0.5 170 0.45}    vddl  {50 0.05 120 0.02 170 0.015}}
    last  {x1_src {50 0.44 120 0.33 170 0.38}  x1_d1 {50 0.3 120 0.2 170 0.25}
           outp   {50 0.6 120 0.45 170 0.5}    vddl  {50 0.05 120 0.015 170 0.02}}
} {
    set run [splice::run "* pd, highest $order" [standin $probes] $control]
    set figures [splice::figures $run]
    foreach {name value} $averages {
        splice::near "pd average $name, run $order" $figures $name $value 0.05
    }
    foreach {name value} {v_src_max 0.38 v_drn_max 0.25 v_out_max 0.5 v_vddl_max 0.02} {
        splice::near "pd highest $order $name" $figures $name $value 1e-4
    }
    splice::near "pd highest $order well_margin_mv" $figures well_margin_mv 70.0 0.1
    splice::near "pd highest $order units_selected" $figures units_selected 0 0
}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

set run [splice::run "* pd, no Vml" [standin $probes Vml] $control]
splice::missing "pd missing Vml i_logic_na" [splice::figures $run] i_logic_na q_vdd

set run [splice::run "* pd, no x1_src" [standin $probes x1_src] $control]
set figures [splice::figures $run]
splice::missing "pd missing x1_src v_src_max"      $figures v_src_max q_vdd
splice::missing "pd missing x1_src well_margin_mv" $figures well_margin_mv q_vdd

# A unit left closed in power-down
foreach closed {{1 0 0} {0 0 1}} {
    set run [splice::run "* pd, closed $closed" [standin $probes {} $closed] $control]
    splice::missing "pd closed $closed i_pd_na" [splice::figures $run] i_pd_na units_selected
}

splice::summary pd
