# ==============================================================================
# wake_cases_test.tcl : known answers for the wake_cases*.sp figures
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set supply ".param vsup = 1.2\n[splice::elements [splice::bench bench.inc] Vdd]"
set tclk   30.5176

# ------------------------------------------------------------------------------
# Power switch and logic stand-in
# ------------------------------------------------------------------------------
# Every saved node is a PWL of {time_us volts} pairs, with 1 ns edges where
# the list steps. The clock runs from 5 us, so its rises sit at
# 5 us + k tclk. sync_0, the first stage's output, is an inner node of xctrl.

proc pwl {points} {
    set text "0 [lindex $points 1]"
    foreach {time volts} $points {
        append text " ${time}u $volts"
    }
    return "pwl($text)"
}

proc standin {waves} {
    set netlist ".subckt standin_ctrl vss\nVsync0 sync_0 vss [pwl [dict get $waves sync0]]\n.ends standin_ctrl\n"
    append netlist "Xctrl 0 standin_ctrl\n"
    append netlist "Vclk clk 0 pulse(0 1.2 5u 1n 1n 15.2578u 30.5176u)\n"
    append netlist "Vvddl vddl 0 1.2\n"
    foreach node {en rst_n rdy wake_hold logic_rdy} {
        if {[dict exists $waves $node]} {
            append netlist "V$node $node 0 [pwl [dict get $waves $node]]\n"
        }
    }
    return "$netlist$::supply"
}

# A step up at time_us, 1 ns long
proc rise {time {low 0} {high 1.2}} {
    return [list 0 $low $time $low [expr {$time + 0.001}] $high]
}

# ------------------------------------------------------------------------------
# wake_cases.sp: reset delay and rdy clock edge
# ------------------------------------------------------------------------------
# rst_n is released 3 us after en, either 3 us after clock rise 2 or
# 0.55 us before rise 3, and both count from rise 2. rdy rises 5 ns after
# clock rise 4 or 6, so the figure is 2 or 4 rises.

set control [splice::control [splice::bench wake_cases]]
foreach {case en rdy_rise edges} {early 66.0352 4 2  late 93.0 6 4} {
    set rdy [expr {5 + $rdy_rise * $tclk + 0.005}]
    set waves [dict create en [rise $en] rst_n [rise [expr {$en + 3}]] rdy [rise $rdy] \
        sync0 {0 1.2 20 1.2 20.001 0} logic_rdy {0 0 20 0 20.001 0.3}]
    set run [splice::run "* wake cases, $case" [standin $waves] $control]
    set figures [splice::figures $run]
    splice::near "wake_cases $case t_rst_us"  $figures t_rst_us 3.0 0.001
    splice::near "wake_cases $case t_rdy_us"  $figures t_rdy_us [expr {$rdy - $en}] 0.001
    splice::near "wake_cases $case rdy_edge"  $figures rdy_edge $edges 1e-9
    splice::near "wake_cases $case q1_start"  $figures q1_start 1.2 1e-6
    splice::near "wake_cases $case q2_start"  $figures q2_start 0.0 1e-6
    splice::near "wake_cases $case q1_reset"  $figures q1_reset 0.0 1e-6
    splice::near "wake_cases $case q2_reset"  $figures q2_reset 0.3 1e-6
}

dict set waves rdy {0 0}
set run [splice::run "* wake cases, rdy stuck" [standin $waves] $control]
splice::missing "wake_cases rdy never rises rdy_edge" [splice::figures $run] rdy_edge t_rst

# ------------------------------------------------------------------------------
# wake_cases_pulse.sp: short en pulse, then a wake-up
# ------------------------------------------------------------------------------
# A 3 us en pulse at 67.035 us leaves 0.2 V on rst_n, 0.1 V on rdy and
# 0.15 V on sync0, which starts high until 0.5 us. en rises again at
# 150 us, rst_n at 153 us and rdy 5 ns after clock rise 7.

set control [splice::control [splice::bench wake_cases_pulse]]
set rdy [expr {5 + 7 * $tclk + 0.005}]
set waves [dict create \
    en        {0 0 67.035 0 67.036 1.2 70.035 1.2 70.036 0 150 0 150.001 1.2} \
    rst_n     {0 0 68 0 69 0.2 70 0 153 0 153.001 1.2} \
    rdy       [list 0 0 80 0 81 0.1 82 0 $rdy 0 [expr {$rdy + 0.001}] 1.2] \
    sync0     {0 1.2 0.5 1.2 0.8 0 69 0 70 0.15 71 0} \
    logic_rdy {0 0}]
set run [splice::run "* wake cases, pulse" [standin $waves] $control]
set figures [splice::figures $run]
splice::near "wake_cases pulse rst_pulse_max_v"  $figures rst_pulse_max_v 0.2 1e-6
splice::near "wake_cases pulse rdy_pulse_max_v"  $figures rdy_pulse_max_v 0.1 1e-6
splice::near "wake_cases pulse sync_pulse_max_v" $figures sync_pulse_max_v 0.15 1e-6
splice::near "wake_cases pulse t_rst_us"         $figures t_rst_us 3.0 0.001
splice::near "wake_cases pulse t_rdy_us"         $figures t_rdy_us [expr {$rdy - 150}] 0.001
splice::near "wake_cases pulse rdy_edge"         $figures rdy_edge 3 1e-9

dict set waves en {0 0 67.035 0 67.036 1.2 70.035 1.2 70.036 0}
set run [splice::run "* wake cases, one pulse" [standin $waves] $control]
splice::missing "wake_cases no second en t_rst_us" [splice::figures $run] t_rst_us rst_pulse_max_v

# ------------------------------------------------------------------------------
# wake_cases_stop.sp: clock stopped between the synchroniser edges
# ------------------------------------------------------------------------------
# wake_hold dips to 0.5 V before 60 us, outside the window, and to 1.1 V
# inside it. rdy peaks at 0.05 V, and sync0 ends high.

set control [splice::control [splice::bench wake_cases_stop]]
set waves [dict create \
    en        [rise 67.035] \
    rst_n     [rise 69.035] \
    rdy       {0 0 40 0 41 0.4 42 0 149 0 150 0.05 151 0} \
    wake_hold {0 1.2 40 1.2 41 0.5 42 1.2 119 1.2 120 1.1 121 1.2} \
    sync0     {0 0 100 0 100.001 1.2} \
    logic_rdy {0 0}]
set run [splice::run "* wake cases, stop" [standin $waves] $control]
set figures [splice::figures $run]
splice::near "wake_cases stop t_rst_us"        $figures t_rst_us 2.0 0.001
splice::near "wake_cases stop rdy_stop_max_v"  $figures rdy_stop_max_v 0.05 1e-6
splice::near "wake_cases stop hold_stop_min_v" $figures hold_stop_min_v 1.1 1e-6
splice::near "wake_cases stop sync_stop_v"     $figures sync_stop_v 1.2 1e-6

set run [splice::run "* wake cases, no wake_hold" [standin [dict remove $waves wake_hold]] $control]
splice::missing "wake_cases missing wake_hold hold_stop_min_v" [splice::figures $run] hold_stop_min_v t_en

splice::summary wake_cases
