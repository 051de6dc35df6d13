# ==============================================================================
# make_cases.tcl : writes the noise-ranking test inputs in this folder
# ==============================================================================
# Device xa: flicker 3 uV and channel 4 uV, so 5 uV. Device xb: flicker 12 uV.
# Resistor xc, named as the kit's r3_cmc names its sources: 2 uV and 1 uV.
# Resistor rd: 0.5 uV. Each device's own line is wrong on purpose, as the kit's
# OSDI devices give it. The total is 13.2004 uV.

set folder [file dirname [file normalize [info script]]]

set sources {
    onoise_total_n.xa.nsg13_lv_pmos_flicker                3e-6
    onoise_total_n.xa.nsg13_lv_pmos_idid                   4e-6
    onoise_total_n.xa.nsg13_lv_pmos_igig                   0
    onoise_total_n.xb.nsg13_lv_nmos_flicker                12e-6
    onoise_total_n.xb.nsg13_lv_nmos_idid                   0
    {onoise_total_n.xc.nr1_body 1/f noise}                 2e-6
    {onoise_total_n.xc.nr1_end 1 resistance thermal noise} 1e-6
    onoise_total_rd_thermal                                0.5e-6
}
set devices {
    onoise_total_n.xa.nsg13_lv_pmos 9e-5
    onoise_total_n.xb.nsg13_lv_nmos 1e-9
    onoise_total_n.xc.nr1           7e-6
    onoise_total_rd                 0.5e-6
}

set power 0.0
foreach {name value} $sources {
    set power [expr {$power + $value * $value}]
}
set total [expr {sqrt($power)}]

proc write {name order total extra} {
    set items [list]
    foreach {key value} [concat $::sources $::devices] {
        lappend items [list $key $value]
    }
    set items [lsort {*}[expr {$order eq "reverse" ? "-decreasing" : ""}] -index 0 $items]
    set channel [open [file join $::folder $name] w]
    puts $channel "inoise_total = 1.000000e-03"
    puts $channel [format "onoise_total = %.6e" $total]
    foreach item $items {
        puts $channel [format "%s = %.6e" {*}$item]
    }
    foreach line $extra {
        puts $channel $line
    }
    close $channel
}

write ranked.txt         forward $total {}
write ranked_reverse.txt reverse $total {}
write garbled.txt        forward $total {{onoise_total_n.xb.nsg13_lv_nmos_igig = 1.2e-06x}}
write short_total.txt    forward [expr {0.9 * $total}] {}
write orphan.txt         forward $total {{onoise_total_zz_thermal = 1.0e-09}}

set channel [open [file join $folder no_total.txt] w]
puts $channel "onoise_total_n.xa.nsg13_lv_pmos_idid = 4.0e-06"
puts $channel "onoise_total_n.xa.nsg13_lv_pmos = 4.0e-06"
close $channel
