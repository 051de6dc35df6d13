# ==============================================================================
# model_fit.tcl : fits the filter model and compares its f0
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_lib.tcl]

set work    [model::signoff_work model]
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)

# ------------------------------------------------------------------------------
# Capacitors from the netlists
# ------------------------------------------------------------------------------

if {[catch {
    set core [model::read_core [list [file join $root spice nelba_bpf.spice] [file join $root spice nelba_cint.spice] \
                                  [file join $root benches wires.inc]]]
    set load [model::read_load [file join $root benches bench.inc]]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Block runs at one and four units
# ------------------------------------------------------------------------------

model::prepare_ngspice $work
set body [read_text [file join $root benches model_block.sp]]

foreach count {1 4} {
    set params [dict create units $count \
        cf_w [dict get $core bp_w] cf_l [dict get $core bp_l] \
        load_w [dict get $load w] load_l [dict get $load l]]
    set deck [file join $work block_$count.sp]
    model::write_deck $deck $header $netlist $body $root $params
    if {[catch {model::run_ngspice $work $deck} log]} {
        puts stderr "model: block run at $count units failed: $log"
        exit 1
    }
    if {[catch {set block($count) [model::parse_block $log]} message]} {
        puts stderr "model: block run at $count units: $message"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

if {[catch {set fit [model::fit $core $block(1) $block(4)]} message]} {
    puts stderr "model: fit: $message"
    exit 1
}
model::write_fit [file join $work nelba_bpf_fit.svh] $fit

# ------------------------------------------------------------------------------
# Model in Verilator
# ------------------------------------------------------------------------------

if {[catch {set model_log [model::run_verilator $root $work]} message]} {
    puts stderr "model: Verilator run failed: $message"
    exit 1
}
if {![regexp {model_f0_hz = ([-0-9.eE+]+)} $model_log -> model_f0]} {
    puts stderr "model: the model run printed no f0"
    exit 1
}

# ------------------------------------------------------------------------------
# Transistor f0 at the same corner
# ------------------------------------------------------------------------------
# The ac bench's deck, on this run's netlist.

set deck [file join $work ac.sp]
model::write_deck $deck $header $netlist [read_text [file join $root benches ac.sp]] \
    $root {}
if {[catch {model::deck_f0 $work $deck} transistor_f0]} {
    puts stderr "model: transistor run failed: $transistor_f0"
    exit 1
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach {name value} [model::figures $fit] {
    puts [format "%-24s = %s" $name $value]
}
puts [format "%-24s = %.3f" model_f0_hz $model_f0]
puts [format "%-24s = %.3f" transistor_f0_hz $transistor_f0]
puts [format "%-24s = %.3f" f0_error_pct [model::error_pct $model_f0 $transistor_f0]]
