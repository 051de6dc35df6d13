# ==============================================================================
# slack.tcl : derated slack of the final layout per corner
# ==============================================================================

proc figures {} {
    set results $::env(RESULTS_DIR)

    read_db $results/6_final.odb

    define_corners slow fast
    read_liberty -corner slow $::env(SLOW_LIB)
    read_liberty -corner fast $::env(FAST_LIB)

    read_sdc $::env(SDC_FILE)
    set_propagated_clock [all_clocks]

    # The flow's OpenRCX extraction serves both corners.
    read_spef -corner slow $results/6_final.spef
    read_spef -corner fast $results/6_final.spef

    set lines {}
    foreach corner {slow fast} {
        foreach {check min_max} {setup -max hold -min} {
            set slack [sta::worst_slack -corner $corner $min_max]
            if {abs($slack) > 1e20} {
                error "no $check path at the $corner corner"
            }
            lappend lines [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
        }
    }
    return $lines
}

# Any error exits non-zero before a figure is printed.
if {[catch {figures} lines]} {
    puts "slack: $lines"
    exit 1
}
foreach line $lines {
    puts $line
}
exit 0
