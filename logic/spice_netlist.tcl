# =============================================================================
# spice_netlist.tcl : SPICE subcircuit from Yosys JSON, kit pin order
# =============================================================================
# Yosys's own write_spice orders cell pins as the Liberty does and leaves out
# the supplies, which does not match the kit's subcircuits. This writer takes
# every pin order from the kit's .subckt lines instead.

package require json

namespace eval spice_netlist {
    variable script [file join {*}[lrange [file split [file normalize [info script]]] end-1 end]]
}

# -----------------------------------------------------------------------------
# Kit subcircuits
# -----------------------------------------------------------------------------

proc spice_netlist::kit_pins {path} {
    set pins [dict create]
    set channel [open $path]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            dict set pins $cell [regexp -all -inline {\S+} $rest]
        }
    }
    close $channel
    return $pins
}

# -----------------------------------------------------------------------------
# Net names
# -----------------------------------------------------------------------------

proc spice_netlist::clean {name} {
    regsub -all {[^A-Za-z0-9_]} [string trimleft $name \\] _
}

# Ports name their bits first, then named wires, then the rest by bit number.
# A vector bit gets its index appended (units[0] becomes units0).
proc spice_netlist::net_names {module} {
    set names [dict create 0 vss 1 vdd]
    set taken [dict create vss 1 vdd 1]
    set wires [list]
    dict for {name info} [dict get $module ports] {
        lappend wires $name $info
    }
    dict for {name info} [dict get $module netnames] {
        if {![dict get $info hide_name]} {
            lappend wires $name $info
        }
    }

    foreach {name info} $wires {
        set bits   [dict get $info bits]
        set width  [llength $bits]
        set offset [expr {[dict exists $info offset] ? [dict get $info offset] : 0}]
        set upto   [expr {[dict exists $info upto] ? [dict get $info upto] : 0}]
        for {set i 0} {$i < $width} {incr i} {
            set bit [lindex $bits $i]
            if {[dict exists $names $bit]} {
                continue
            }
            set net [clean $name]
            if {$width > 1} {
                append net [expr {$upto ? $offset + $width - 1 - $i : $offset + $i}]
            }
            if {[dict exists $taken $net]} {
                error "net name $net is used twice"
            }
            dict set names $bit $net
            dict set taken $net 1
        }
    }
    return $names
}

proc spice_netlist::node {names bit where} {
    if {$bit in {x z}} {
        error "$where is tied to $bit"
    }
    if {[dict exists $names $bit]} {
        return [dict get $names $bit]
    }
    return net_$bit
}

# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

# order, if given, lists the module's ports in the order of the .subckt line,
# and must name each port once. source says what the JSON was written from.
proc spice_netlist::write {json_path kit_path top out_path {order {}} {source {}}} {
    variable script

    set channel [open $json_path]
    set design [json::json2dict [read $channel]]
    close $channel
    set module [dict get $design modules $top]
    set kit    [kit_pins $kit_path]
    set names  [net_names $module]

    # Subcircuit ports
    set module_ports [dict get $module ports]
    if {[llength $order] == 0} {
        set order [dict keys $module_ports]
    }
    if {[lsort $order] ne [lsort [dict keys $module_ports]]} {
        error "port order {$order} does not name the ports {[dict keys $module_ports]} once each"
    }
    set ports [list]
    set port_bits [dict create]
    foreach name $order {
        set info [dict get $module_ports $name]
        foreach bit [dict get $info bits] {
            if {$bit in {0 1 x z}} {
                error "port $name is tied to $bit"
            }
            if {[dict exists $port_bits $bit]} {
                error "ports [dict get $port_bits $bit] and $name share one net"
            }
            dict set port_bits $bit $name
            lappend ports [dict get $names $bit]
        }
    }
    lappend ports vdd vss

    # Cell instances
    set instances [list]
    dict for {name cell} [dict get $module cells] {
        set type [dict get $cell type]
        if {![dict exists $kit $type]} {
            error "cell $name is a $type, which the kit does not have"
        }
        if {[regexp {^sg13g2_(fill|decap)} $type]} {
            error "cell $name is a $type, which does not belong in the netlist"
        }
        set connections [dict get $cell connections]
        set directions  [dict get $cell port_directions]
        set kit_order   [dict get $kit $type]
        foreach pin [dict keys $connections] {
            if {$pin ni $kit_order} {
                error "cell $name pin $pin is not on the kit's $type"
            }
        }

        set nodes [list]
        foreach pin $kit_order {
            switch -- $pin {
                VDD { lappend nodes vdd }
                VSS { lappend nodes vss }
                default {
                    if {[dict exists $connections $pin]} {
                        set bits [dict get $connections $pin]
                        if {[llength $bits] != 1} {
                            error "cell $name pin $pin has [llength $bits] bits"
                        }
                        lappend nodes [node $names [lindex $bits 0] "cell $name pin $pin"]
                    } elseif {[dict exists $directions $pin] && [dict get $directions $pin] eq "output"} {
                        lappend nodes nc_[clean $name]_$pin
                    } else {
                        error "cell $name input $pin is not connected"
                    }
                }
            }
        }
        lappend instances "X[clean $name] [join $nodes] $type"
    }

    # Netlist
    set channel [open $out_path w]
    if {$source eq ""} {
        set source [file tail $json_path]
    }
    puts $channel "* $top.spice generated by $script from $source, do not edit"
    puts $channel "* Cells are the kit's sg13g2_stdcell subcircuits, which the deck includes"
    puts $channel ""
    puts $channel ".subckt $top [join $ports]"
    foreach line [lsort -dictionary $instances] {
        puts $channel $line
    }
    puts $channel ".ends $top"
    close $channel
}
