# ==============================================================================
# ctrl_block_test.tcl : known answers for ctrl_block.sp's count of rises
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck_splice.tcl]

set control [splice::control [splice::bench ctrl_block]]

# The release is at 20 us and the clk rises at 5 us + k 30.5176 us, so rdy
# just after the rise at 66.04 us counts two rises and one just after 35.52
# us counts one.
proc standin {rdy_us {u2 1.2} {hold 0}} {
    set rdy [expr {$rdy_us eq "" ? "0" : "pwl(0 0 ${rdy_us}u 0 [expr {$rdy_us + 0.001}]u 1.2)"}]
    return "Vdd    vdd    0      1.2
Vrdy   rdy    0      $rdy
Vu2    u2     0      $u2
Vu34   u34    0      1.2
Vhold  hold   0      $hold
"
}

set figures [splice::figures [splice::run "* ctrl_block, second rise" [standin 66.1] $control]]
splice::near "ctrl_block second rise rises"    $figures rises 2 0
splice::near "ctrl_block second rise t_rdy_us" $figures t_rdy_us 66.1 0.01
splice::near "ctrl_block second rise decode"   $figures decode_ok 1 0

set figures [splice::figures [splice::run "* ctrl_block, first rise" [standin 35.6] $control]]
splice::near "ctrl_block first rise rises" $figures rises 1 0

set figures [splice::figures [splice::run "* ctrl_block, wrong decode" [standin 66.1 0 1.2] $control]]
splice::near "ctrl_block wrong decode" $figures decode_ok 0 0

set output [splice::run "* ctrl_block, no rdy" [standin ""] $control]
set figures [splice::figures $output]
splice::result "ctrl_block no rdy rises" [expr {![dict exists $figures rises]}] "rises produced without rdy"

splice::summary ctrl_block
