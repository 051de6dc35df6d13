# ==============================================================================
# ctrl_flow.tcl : ORFS place and route of the logic, with slack
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set flow [file join $root logic flow]
set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build ctrl_flow]}]
set orfs [file join $work orfs]
set log  [file join $work flow.log]

proc fail {message} {
    puts stderr "ctrl_flow: $message"
    exit 1
}

proc tail {path} {
    if {[catch {open $path} channel]} {
        return
    }
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-30 end] \n]
}

# ------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------

set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set pdk_root  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_libs  $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set slow_lib  $kit_libs/sg13g2_stdcell_slow_1p08V_125C.lib
set fast_lib  $kit_libs/sg13g2_stdcell_fast_1p32V_m40C.lib

foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
foreach path [list $flow_home/Makefile $slow_lib $fast_lib $flow/config.mk $flow/constraint.sdc $flow/slack.tcl] {
    if {![file isfile $path]} {
        fail "$path not found"
    }
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Every run starts from an empty work area, because the flow's make rules
# do not follow changes of the configuration.
file delete -force $orfs
file mkdir $orfs

set ::env(PDK_ROOT) $pdk_root

# Yosys's abc hangs when TMPDIR is long.
set ::env(TMPDIR) /tmp

# A parallel make above this script (make check) hands its job server down
# through MAKEFLAGS, and the flow's rules race under it: 2_1_floorplan.sdc
# was wanted before it was made. The flow runs serially, as it is written.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain ::env($name)
}

set start [clock seconds]
set make [list make -C $flow_home DESIGN_CONFIG=$flow/config.mk WORK_HOME=$orfs NUM_CORES=2 finish]
if {[catch {exec {*}$make >& $log}]} {
    tail $log
    fail "flow failed, see $log"
}
set minutes [expr {([clock seconds] - $start) / 60.0}]

set results $orfs/results/ihp-sg13g2/nelba_ctrl/base
set logs    $orfs/logs/ihp-sg13g2/nelba_ctrl/base

foreach name {6_final.odb 6_final.spef 6_final.gds 6_final.def 6_final.v} {
    if {![file isfile $results/$name]} {
        fail "$results/$name not found"
    }
}

# ------------------------------------------------------------------------------
# Same block as the build
# ------------------------------------------------------------------------------

# make build runs this script under build/ctrl_flow, and the benches simulate
# and the macro places what that run wrote. Run elsewhere (the sign-off), the
# flow must give the same netlist and the same placed and routed DEF, so that
# the slack and violations below are those of the drawn block.
set built [file join $root build ctrl_flow orfs results ihp-sg13g2 nelba_ctrl base]
if {[file normalize $results] ne [file normalize $built]} {
    foreach name {6_final.v 6_final.def} {
        if {![file isfile $built/$name]} {
            fail "$built/$name not found: run make build first"
        }
        if {[catch {exec cmp -s $results/$name $built/$name}]} {
            fail "$name differs from $built/$name, which the benches simulate: run make build"
        }
    }
}

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

# The detailed router's last count in its log is the one that stands.
set route_log $logs/5_2_route.log
if {[catch {open $route_log} channel]} {
    fail "$route_log not found"
}
set counts [regexp -all -inline {Number of violations = (\d+)} [read $channel]]
close $channel
if {[llength $counts] == 0} {
    fail "no violation count in $route_log"
}
set violations [lindex $counts end]

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

set ::env(RESULTS_DIR) $results
set ::env(SDC_FILE)    $flow/constraint.sdc
set ::env(SLOW_LIB)    $slow_lib
set ::env(FAST_LIB)    $fast_lib

if {[catch {exec openroad -no_init -threads 2 -exit $flow/slack.tcl 2>@1} output]} {
    puts stderr $output
    fail "slack report failed"
}
set channel [open $work/slack.log w]
puts $channel $output
close $channel

set slack [dict create]
foreach check {setup hold} {
    foreach corner {slow fast} {
        set name ${check}_slack_${corner}_ns
        if {![regexp -line "^$name = (\[-0-9.eE+\]+)\$" $output -> value]
                || ![string is double -strict $value]} {
            puts stderr $output
            fail "$name not reported"
        }
        dict set slack $name $value
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

puts [format "flow_minutes = %.1f" $minutes]
dict for {name value} $slack {
    puts "$name = $value"
}
puts "route_violations = $violations"

# A negative slack or a violation is printed and judged by its row, so the
# script itself fails only where a figure could not be taken.
foreach check {setup hold} {
    set worst [expr {min([dict get $slack ${check}_slack_slow_ns], [dict get $slack ${check}_slack_fast_ns])}]
    puts [format "%s_slack_ns = %.4f" $check $worst]
}
