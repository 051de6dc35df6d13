# ==============================================================================
# model_lib.tcl : netlist reading, runs and fit of the filter model
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval model {}

# ------------------------------------------------------------------------------
# Numbers and files
# ------------------------------------------------------------------------------

# SPICE value with an engineering suffix, as a plain number
proc model::value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> number suffix]} {
        error "not a SPICE value: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# SPICE lines with continuations joined, comments dropped
proc model::lines {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Capacitors of the core and the load
# ------------------------------------------------------------------------------
# The integrating capacitors are the cap_cmim units across outp and outn (bp)
# and across lpp and lpn (lp), all of one size on each node. A unit stands in
# nelba_bpf itself or in a capacitor subcircuit instantiated there, whose
# units lie across its first two ports. Plain capacitors from those nodes to
# vss are the wire loads. The files are read as one text.

proc model::cap_size {line} {
    set w ""
    set l ""
    foreach word [lrange [regexp -all -inline {\S+} $line] 4 end] {
        regexp {^w=(\S+)$} $word -> w
        regexp {^l=(\S+)$} $word -> l
    }
    if {$w eq "" || $l eq ""} {
        error "capacitor without w and l: $line"
    }
    return [list [value $w] [value $l]]
}

proc model::read_core {paths} {
    set text ""
    foreach path $paths {
        append text [read_text $path] \n
    }

    # capacitor subcircuits: units and size across their first two ports
    set cells [dict create]
    set cell ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            set ports [lsort [lrange $words 2 3]]
        } elseif {$first eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && $cell ne "nelba_bpf" && [string match x* $first]
                && [lindex $words 3] eq "cap_cmim" && [lsort [lrange $words 1 2]] eq $ports} {
            set geometry [cap_size $line]
            if {[dict exists $cells $cell] && [lindex [dict get $cells $cell] 1] ne $geometry} {
                error "capacitors of more than one size in $cell"
            }
            set units [expr {[dict exists $cells $cell] ? [lindex [dict get $cells $cell] 0] + 1 : 1}]
            dict set cells $cell [list $units $geometry]
        }
    }

    set inside 0
    set found 0
    set level 0
    set count [dict create bp 0 lp 0]
    set wire  [dict create bp 0.0 lp 0.0]
    set size  [dict create]
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            incr level
            if {[lindex $words 1] eq "nelba_bpf"} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            incr level -1
            set inside 0
            continue
        }

        # routing estimates of the benches, outside every subcircuit
        if {$level == 0 && [string match c* $first]
                && [dict exists {outp 1 outn 1 lpp 1 lpn 1} [lindex $words 1]]} {
            if {[lindex $words 2] ne "0"} {
                error "wire load not to ground: $line"
            }
            set wire_node [dict get {outp bp outn bp lpp lp lpn lp} [lindex $words 1]]
            dict set wire $wire_node [expr {[dict get $wire $wire_node] + [value [lindex $words 3]] / 4.0}]
            continue
        }
        if {!$inside} {
            continue
        }
        set pair [lsort [lrange $words 1 2]]
        set node [expr {$pair eq {outn outp} ? "bp" : ($pair eq {lpn lpp} ? "lp" : "")}]
        if {[string match x* $first] && ([lindex $words 3] eq "cap_cmim" || [dict exists $cells [lindex $words end]])} {
            if {$node eq ""} {
                continue
            }
            if {[lindex $words 3] eq "cap_cmim"} {
                set units 1
                set geometry [cap_size $line]
            } else {
                lassign [dict get $cells [lindex $words end]] units geometry
            }
            if {[dict exists $size $node] && [dict get $size $node] ne $geometry} {
                error "capacitors of more than one size on $node"
            }
            dict set size $node $geometry
            dict incr count $node $units
        } elseif {[string match c* $first]} {
            set wire_node [dict get {outp bp outn bp lpp lp lpn lp} [lindex $words 1]]
            if {[lindex $words 2] ne "vss"} {
                error "wire load not to vss: $line"
            }
            dict set wire $wire_node [expr {[dict get $wire $wire_node] + [value [lindex $words 3]] / 4.0}]
        }
    }
    if {!$found} {
        error "no subcircuit nelba_bpf in $paths"
    }
    foreach node {bp lp} {
        if {[dict get $count $node] == 0} {
            error "no cap_cmim across $node"
        }
    }
    if {[dict get $size bp] ne [dict get $size lp]} {
        error "bp and lp capacitors differ in size"
    }
    lassign [dict get $size bp] w l
    return [dict create bp_count [dict get $count bp] lp_count [dict get $count lp] \
        bp_w $w bp_l $l bp_wire [dict get $wire bp] lp_wire [dict get $wire lp]]
}

# The bench's load is one cap_cmim from each output to ground.
proc model::read_load {path} {
    set sizes {}
    foreach line [lines [read_text $path]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words 3] eq "cap_cmim"
                && [lindex $words 1] in {outp outn} && [lindex $words 2] eq "0"} {
            set w ""
            set l ""
            foreach word [lrange $words 4 end] {
                regexp {^w=(\S+)$} $word -> w
                regexp {^l=(\S+)$} $word -> l
            }
            lappend sizes [list [value $w] [value $l]]
        }
    }
    if {[llength $sizes] != 2 || [lindex $sizes 0] ne [lindex $sizes 1]} {
        error "expected one equal load capacitor on each output, found [llength $sizes]"
    }
    lassign [lindex $sizes 0] w l
    return [dict create w $w l $l]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# A command under signoff: the variables that it sets must be there, and
# the run folder is made. Returns the run folder.
proc model::signoff_work {who} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists ::env($name)]} {
            puts stderr "$who: $name is not set"
            exit 1
        }
    }
    file mkdir $::env(SIGNOFF_DIR)
    return $::env(SIGNOFF_DIR)
}

proc model::prepare_ngspice {work} {
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] \
        [file join $work .spiceinit]
    set ::env(PDK) ihp-sg13g2
}

# The deck's title line, then the corner's header and netlist, then the body
# with the project's root, and the parameters last so that they win.
proc model::write_deck {path header netlist text root params} {
    set lines [split [string map [list \$ROOT $root] $text] \n]
    set title [lindex $lines 0]
    set body  [lrange $lines 1 end]
    set end   [lsearch -regexp $body {^\.end\s*$}]
    if {$end < 0} {
        error "deck without .end"
    }
    set channel [open $path w]
    puts $channel $title
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [join [lrange $body 0 [expr {$end - 1}]] \n]
    dict for {name value} $params {
        puts $channel ".param $name = $value"
    }
    puts $channel ".end"
    close $channel
}

# ngspice in batch, one thread, in the run folder. A run whose log names an
# error fails even where ngspice exits 0.
proc model::run_ngspice {work deck} {
    set log [file rootname $deck].log
    set status [catch {exec -ignorestderr timeout 1200 ngspice -b $deck >& $log} message]
    set text [read_text $log]
    if {$status} {
        error "ngspice stopped ($message), see $log"
    }
    foreach pattern {{(?i)\merror\M} {(?i)simulation interrupted} {(?i)no such vector}} {
        if {[regexp -line "$pattern.*" $text found]} {
            error "ngspice: $found, see $log"
        }
    }
    return $text
}

# f0 at one unit from a deck that prints f0_1u_hz, as benches/ac.sp does
proc model::deck_f0 {work deck} {
    set log [run_ngspice $work $deck]
    if {![regexp {\mf0_1u_hz\s+=\s+([-0-9.eE+]+)} $log -> f0]} {
        error "[file tail $deck] printed no f0_1u_hz"
    }
    return $f0
}

proc model::run_verilator {root work} {
    set sources [list [file join $root models nelba_bpf.sv] [file join $root logic nelba_ctrl.sv] \
        [file join $root benches model_f0_tb.sv]]
    set binary [verilator_build model_f0_tb $sources [file join $work obj] \
        [file join $work verilator.log] -I$work -I[file join $root benches]]
    return [verilator_run $binary [file join $work model_f0.log] 600]
}

# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

proc model::parse_block {log} {
    set block [dict create]
    foreach name {vcm_v c_cf c_load gm g_in c_in go c_out in_10_a in_10k_a} {
        if {![regexp "\\m$name\\s+=\\s+(\\S+)" $log -> number] || ![string is double -strict $number]} {
            error "no figure $name"
        }
        dict set block $name [expr {double($number)}]
    }
    set curve {}
    foreach {-> voltage current} [regexp -all -inline -line {^curve\s+(\S+)\s+(\S+)\s*$} $log] {
        if {![string is double -strict $voltage] || ![string is double -strict $current]} {
            error "unreadable transfer point: $voltage $current"
        }
        lappend curve [expr {double($voltage)}] [expr {double($current)}]
    }
    if {[llength $curve] != 42} {
        error "transfer curve has [expr {[llength $curve] / 2}] points, not 21"
    }
    dict set block curve $curve

    # large-signal grids, printed by the one-unit run only
    foreach {kind width} {grid 5 cmgrid 3} {
        set points {}
        foreach line [regexp -all -inline -line "^$kind\\s.*$" $log] {
            if {[catch {lappend points [number_words [string range $line [string length $kind] end] $width]} message]} {
                error "unreadable $kind line: $message"
            }
        }
        dict set block $kind $points
    }
    return $block
}

# Least-squares odd polynomial a1 v + a3 v^3 + a5 v^5 through the odd part of
# a curve sampled at equal and opposite voltages.
proc model::odd_fit {curve} {
    set points [dict create]
    foreach {voltage current} $curve {
        dict set points [format %.6f $voltage] $current
    }
    set rows {}
    dict for {key current} $points {
        if {$key <= 0} {
            continue
        }
        set opposite [format %.6f [expr {-$key}]]
        if {![dict exists $points $opposite]} {
            error "no point at $opposite V"
        }
        set v [expr {double($key)}]
        lappend rows [list [expr {($current - [dict get $points $opposite]) / 2.0}] \
            $v [expr {$v ** 3}] [expr {$v ** 5}]]
    }
    if {[llength $rows] < 3} {
        error "too few points for a fifth-order fit"
    }
    return [least_squares $rows]
}

# Least squares through the normal equations. rows is a list of
# {y x1 x2 ...}, and the result the coefficients of x1, x2 ...
proc model::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $n} {
        error "too few points for $n terms"
    }
    set a [lrepeat $n [lrepeat $n 0.0]]
    set b [lrepeat $n 0.0]
    foreach row $rows {
        set y [lindex $row 0]
        set basis [lrange $row 1 end]
        for {set i 0} {$i < $n} {incr i} {
            lset b $i [expr {[lindex $b $i] + [lindex $basis $i] * $y}]
            for {set j 0} {$j < $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    return [solve $a $b]
}

# Relative change of a transconductor's output current with its input common
# mode (KCI), its output common mode (KCO) and the square of its
# differential output (KOD):
#   i = a1 p(vd) (1 + KCI c + KCO oc + KOD od^2) - Go od
# with p(vd) = vd + (a3 vd^3 + a5 vd^5) / a1 from the transfer curve. An
# offset and the common-mode to differential terms of mismatch are fitted
# with them and dropped. grid is a list of {vd c od oc i}.
proc model::large_fit {grid a1 a3 a5} {
    if {[llength $grid] < 100} {
        error "large-signal grid has [llength $grid] points, too few"
    }
    set rows {}
    set ods {}
    set ocs {}
    foreach point $grid {
        lassign $point vd c od oc current
        set p [expr {$vd + ($a3 * $vd ** 3 + $a5 * $vd ** 5) / $a1}]
        lappend rows [list [expr {$current / $a1 - $p}] 1.0 $c $oc $od \
            [expr {$p * $c}] [expr {$p * $oc}] [expr {$p * $od * $od}]]
        lappend ods [format %.3f $od]
        lappend ocs [format %.3f $oc]
    }
    if {[llength [lsort -unique $ods]] < 3 || [llength [lsort -unique $ocs]] < 2} {
        error "large-signal grid spans too few output voltages"
    }
    lassign [least_squares $rows] offset c_term oc_term go_term kci kco kod
    return [list $kci $kco $kod]
}

# Shift of a node's common mode with its differential swing. At each held
# differential output the common-mode current into the outputs is zero at
# one common-mode offset, where the node settles; the shifts from the
# zero-swing offset are fitted by KCM2 od^2 + KCM4 od^4. cmgrid is a list of
# {od oc icm}.
proc model::cm_fit {cmgrid} {
    set curves [dict create]
    foreach point $cmgrid {
        lassign $point od oc current
        dict lappend curves [format %.4f $od] [list $oc $current]
    }
    if {[dict size $curves] < 4 || ![dict exists $curves 0.0000]} {
        error "common-mode grid has too few swings or none at zero"
    }
    set settled [dict create]
    dict for {od points} $curves {
        set points [lsort -real -index 0 $points]
        set root ""
        for {set k 1} {$k < [llength $points]} {incr k} {
            lassign [lindex $points [expr {$k - 1}]] oc0 i0
            lassign [lindex $points $k] oc1 i1
            if {$i1 <= $i0} {
                error "common-mode current does not rise with the common mode at $od V swing"
            }
            if {$i0 <= 0 && $i1 > 0} {
                set root [expr {$oc0 - $i0 * ($oc1 - $oc0) / ($i1 - $i0)}]
            }
        }
        if {$root eq ""} {
            error "common-mode current has no zero at $od V swing"
        }
        dict set settled $od $root
    }
    set rest [dict get $settled 0.0000]
    set rows {}
    dict for {od root} $settled {
        lappend rows [list [expr {$root - $rest}] [expr {$od ** 2}] [expr {$od ** 4}]]
    }
    return [least_squares $rows]
}

# Gaussian elimination with partial pivoting
proc model::solve {a b} {
    set n [llength $b]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $a $pivot $k] == 0.0} {
            error "singular fit"
        }
        if {$pivot != $k} {
            set row [lindex $a $k]; lset a $k [lindex $a $pivot]; lset a $pivot $row
            set value [lindex $b $k]; lset b $k [lindex $b $pivot]; lset b $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $a $i $k] / [lindex $a $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $a $k $j]}]
            }
            lset b $i [expr {[lindex $b $i] - $factor * [lindex $b $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $x
}

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------
# Per-unit Gm, Go and input conductance Gi from the small-signal runs, the
# large-signal terms from the one-unit grids. bp carries the outputs of
# the input, damping and feedback transconductors and the inputs of the
# damping transconductor and the second integrator, lp one output and the
# feedback transconductor's input. Single-ended loads count half.

proc model::fit {core one four} {
    foreach {name block} [list one $one four $four] {
        foreach figure {gm c_cf c_load} {
            if {[dict get $block $figure] <= 0} {
                error "$figure is not positive at $name unit(s)"
            }
        }
    }
    lassign [odd_fit [dict get $one curve]] a1 a3 a5
    if {$a1 <= 0} {
        error "transfer curve has no positive slope"
    }
    lassign [large_fit [dict get $one grid] $a1 $a3 $a5] kci kco kod
    lassign [cm_fit [dict get $one cmgrid]] kcm2 kcm4
    lassign [noise_fit [expr {[dict get $one in_10_a] / [dict get $one gm]}] \
        [expr {[dict get $one in_10k_a] / [dict get $one gm]}]] noise_w noise_f
    set fit [dict create \
        NOISE_W $noise_w \
        NOISE_F $noise_f \
        GM_1 [dict get $one gm] \
        GM_4 [expr {[dict get $four gm] / 4.0}] \
        GO_1 [dict get $one go] \
        GO_4 [expr {[dict get $four go] / 4.0}] \
        GI_1 [dict get $one g_in] \
        GI_4 [expr {[dict get $four g_in] / 4.0}] \
        K3   [expr {$a3 / $a1}] \
        K5   [expr {$a5 / $a1}] \
        KCI  $kci \
        KCO  $kco \
        KOD  $kod \
        KCM2 $kcm2 \
        KCM4 $kcm4 \
        VCM  [dict get $one vcm_v] \
        DC_GM_1 $a1]
    foreach {suffix block} [list 1 $one 4 $four] {
        set cf [expr {[dict get $block c_cf] * [dict get $core bp_count]}]
        set load [expr {[dict get $block c_load] / 2.0}]
        dict set fit C_BP_$suffix [expr {$cf + [dict get $core bp_wire] + $load
            + 3.0 * [dict get $block c_out] + 2.0 * [dict get $block c_in]}]
        dict set fit C_LP_$suffix [expr {[dict get $block c_cf] * [dict get $core lp_count]
            + [dict get $core lp_wire] + [dict get $block c_out] + [dict get $block c_in]}]
        dict set fit CF_$suffix $cf
    }
    return $fit
}

# White level and flicker corner of density^2 = W^2 (1 + F / f) through
# the input-referred densities at 10 Hz and 10 kHz.
proc model::noise_fit {at_10 at_10k} {
    if {!($at_10 > 0) || !($at_10k > 0)} {
        error "noise densities not positive: $at_10, $at_10k"
    }
    set ratio [expr {($at_10 / $at_10k) ** 2}]
    set denominator [expr {1.0 / 10.0 - $ratio / 1.0e4}]
    if {$ratio < 1.0 || $denominator <= 0} {
        error "noise falls with frequency faster than 1/f or rises: $at_10, $at_10k"
    }
    set corner [expr {($ratio - 1.0) / $denominator}]
    set white  [expr {$at_10k / sqrt(1.0 + $corner / 1.0e4)}]
    return [list $white $corner]
}

proc model::write_fit {path fit} {
    set channel [open $path w]
    puts $channel "// Generated by scripts/model_fit.tcl from the block runs of this corner."
    foreach name {GM_1 GM_4 GO_1 GO_4 GI_1 GI_4 K3 K5 KCI KCM2 KCM4 NOISE_W NOISE_F C_BP_1 C_BP_4 C_LP_1 C_LP_4 VCM} {
        puts $channel [format "localparam real FIT_%-6s = %.6e;" $name [dict get $fit $name]]
    }
    close $channel
}

# Printed figures, named as the model's
proc model::figures {fit} {
    return [list \
        model_gm_unit_ns    [format %.2f [expr {1e9 * [dict get $fit GM_1]}]] \
        model_gm_unit_4u_ns [format %.2f [expr {1e9 * [dict get $fit GM_4]}]] \
        model_gm_dc_ns      [format %.2f [expr {1e9 * [dict get $fit DC_GM_1]}]] \
        model_go_unit_ns    [format %.4f [expr {1e9 * [dict get $fit GO_1]}]] \
        model_gi_unit_ns    [format %.4f [expr {1e9 * [dict get $fit GI_1]}]] \
        model_k3_per_v2     [format %.4f [dict get $fit K3]] \
        model_k5_per_v4     [format %.4f [dict get $fit K5]] \
        model_kci_per_v     [format %.4f [dict get $fit KCI]] \
        model_kco_per_v     [format %.4f [dict get $fit KCO]] \
        model_kod_per_v2    [format %.4f [dict get $fit KOD]] \
        model_kcm2_per_v    [format %.4f [dict get $fit KCM2]] \
        model_kcm4_per_v3   [format %.4f [dict get $fit KCM4]] \
        model_noise_w_nv    [format %.2f [expr {1e9 * [dict get $fit NOISE_W]}]] \
        model_noise_corner_hz [format %.1f [dict get $fit NOISE_F]] \
        model_cf_pf         [format %.3f [expr {1e12 * [dict get $fit CF_1]}]] \
        model_c_bp_pf       [format %.3f [expr {1e12 * [dict get $fit C_BP_1]}]] \
        model_c_lp_pf       [format %.3f [expr {1e12 * [dict get $fit C_LP_1]}]] \
        model_vcm_v         [format %.4f [dict get $fit VCM]]]
}

proc model::error_pct {model transistor} {
    if {![string is double -strict $model] || ![string is double -strict $transistor] || $transistor <= 0} {
        error "f0 not a positive number: model '$model', transistor '$transistor'"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}
