# ==============================================================================
# f0_groups.tcl : f0 at one unit with one device group's mismatch
# ==============================================================================
# Every device outside the group gets mm_ok=0, so that a mismatch sample
# moves f0 by that group's draw alone. signoff runs this once a sample, and
# the spread of each figure over the samples is the group's share.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_lib.tcl]
source [file join $root scripts f0_groups_lib.tcl]

set work [model::signoff_work f0_groups]

# ------------------------------------------------------------------------------
# Groups, as subcircuit and device name patterns
# ------------------------------------------------------------------------------

# all is the macro's own mismatch; bench_ref is the bench's reference mirror,
# which the benches hold exact.
set groups {
    all          {!bench_ref *}
    bias_diode   {nelba_bias {xmd* xd*}}
    diode_top    {nelba_bias {xmd?a}}
    diode_bottom {nelba_bias {xmd?b xd?b}}
    bias_mirror  {nelba_bias {xmn[1-4]* xn*}}
    bias_pdiode  {nelba_bias {xmp[12] xp[12]}}
    bias_replica {nelba_bias {xmr[12bt] xmt* xmi[ab] xml[ab] xmoa xmcb xmy* xmob*}}
    bias_divider {nelba_bias {xr*}}
    gm_tail      {nelba_gm_unit {xmt}}
    gm_pair      {nelba_gm_unit {xm1* xm2*}}
    gm_load      {nelba_gm_unit {xmf* xmc*}}
    gm_dda       {nelba_gm_unit {xma* xmb* xmta* xmtb* xmx* xmlt xmlb}}
    gm_switch    {nelba_gm_unit {xmts xms* xmls* xmdsw xmlsw xmxu}}
    bench_ref    {bench_ref {xpr*}}
}
set mismatched {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos rhigh rppd rsil}

# ------------------------------------------------------------------------------
# One run a group
# ------------------------------------------------------------------------------

model::prepare_ngspice $work
set netlist [read_text $::env(SIGNOFF_NETLIST)]
set core    [read_text [file join $root spice nelba_bpf.spice]]
set bench   [read_text [file join $root benches bench.inc]]
set body    [read_text [file join $root benches f0_groups.sp]]

# F0_GROUPS, where set, names the groups to run
if {[info exists ::env(F0_GROUPS)]} {
    set chosen {}
    foreach name $::env(F0_GROUPS) {
        if {![dict exists $groups $name]} {
            puts stderr "f0_groups: no group $name"
            exit 1
        }
        lappend chosen $name [dict get $groups $name]
    }
    set groups $chosen
}

foreach {name group} $groups {
    set cells [file join $work cells_$name.spice]
    set bpf   [file join $work bpf_$name.spice]
    set inc   [file join $work bench_$name.inc]
    write_text $cells [freeze $netlist $group]
    write_text $bpf   [freeze $core $group]
    write_text $inc   [freeze $bench $group]
    set text [string map [list {$ROOT/spice/nelba_bpf.spice} $bpf {$ROOT/benches/bench.inc} $inc] $body]
    set deck [file join $work f0_$name.sp]
    model::write_deck $deck $::env(SIGNOFF_HEADER) $cells $text $root {}
    if {[catch {model::deck_f0 $work $deck} f0]} {
        puts stderr "f0_groups: $name: $f0"
        exit 1
    }
    puts [format "%-24s = %.3f" f0_${name}_hz $f0]
}
