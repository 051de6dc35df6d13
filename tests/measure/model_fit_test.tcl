# ==============================================================================
# model_fit_test.tcl : known answers for the model fit and its f0
# ==============================================================================

set root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases model]
source [file join $root scripts model_lib.tcl]

source [file join $root tests measure known_answers.tcl]

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

check "value micro"   {[near [model::value 54.5u] 54.5e-6 1e-18]}
check "value femto"   {[near [model::value 150f] 150e-15 1e-27]}
check "value mega"    {[model::value 2meg] == 2e6}
check "value milli"   {[model::value 3m] == 3e-3}
check "value plain"   {[model::value 1e-12] == 1e-12}
refuses "value garbled" "not a SPICE value" {model::value 4..5u}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# core_ok has six bp and four lp units of 20 x 30 um, a continued line, an
# input capacitor that is neither node's, and wire loads of 100 fF and 40 fF
# a side, which count a quarter each across a node.

set core [model::read_core [file join $cases core_ok.spice]]
check "core bp count" {[dict get $core bp_count] == 6}
check "core lp count" {[dict get $core lp_count] == 4}
check "core width"    {[near [dict get $core bp_w] 20e-6 1e-12]}
check "core length"   {[near [dict get $core bp_l] 30e-6 1e-12]}
check "core bp wire"  {[near [dict get $core bp_wire] 50e-15 1e-20]}
check "core lp wire"  {[near [dict get $core lp_wire] 20e-15 1e-20]}
refuses "core mixed sizes" "more than one size" {model::read_core [file join $cases core_mixed.spice]}
refuses "core no lp"       "no cap_cmim across lp" {model::read_core [file join $cases core_no_lp.spice]}
refuses "core missing"     "no such file" {model::read_core [file join $cases absent.spice]}

# core_cint holds a capacitor cell of two 20 x 30 um units across its first
# two ports, and a smaller unit to vss that is neither node's. Three cells
# sit on bp, one of them on a continued line, two on lp and one on the input.
set core [model::read_core [list [file join $cases core_cint.spice]]]
check "cell bp count" {[dict get $core bp_count] == 6}
check "cell lp count" {[dict get $core lp_count] == 4}
check "cell length"   {[near [dict get $core bp_l] 30e-6 1e-12]}
check "cell bp wire"  {[near [dict get $core bp_wire] 50e-15 1e-20]}
refuses "cell mixed sizes" "more than one size in pair_cap" {model::read_core [file join $cases cint_mixed.spice]}

# The cell may stand in a second file
set split [file join [file dirname [info script]] .. .. build model_test]
file mkdir $split
set text [read_text [file join $cases core_cint.spice]]
set cut [string first ".subckt nelba_bpf" $text]
write_text [file join $split cell.spice] [string range $text 0 [expr {$cut - 1}]]
write_text [file join $split core.spice] [string range $text $cut end]
set core [model::read_core [list [file join $split core.spice] [file join $split cell.spice]]]
check "two files bp count" {[dict get $core bp_count] == 6}

# Routing estimates may also stand outside every subcircuit, as the benches'
# include gives them, to ground. 60 fF a side on bp and 20 fF on lp add a
# quarter each to the cell file's own loads.
write_text [file join $split wires.inc] "Cwbp outp 0 60f\nCwbn outn 0 60f\nCwlp lpp 0 20f\nCwln lpn 0 20f\n"
set wired [model::read_core [list [file join $split core.spice] [file join $split cell.spice] [file join $split wires.inc]]]
check "wires bp"  {[near [dict get $wired bp_wire] 80e-15 1e-20]}
check "wires lp"  {[near [dict get $wired lp_wire] 30e-15 1e-20]}
write_text [file join $split wires_vdd.inc] "Cwbp outp vdd 60f\n"
refuses "wires not to ground" "wire load not to ground" {model::read_core [list [file join $split core.spice] [file join $split cell.spice] [file join $split wires_vdd.inc]]}

set load [model::read_load [file join $cases load_ok.inc]]
check "load width" {[near [dict get $load w] 25.8e-6 1e-12]}
refuses "load on one side" "found 1" {model::read_load [file join $cases load_one.inc]}

# ------------------------------------------------------------------------------
# Block log
# ------------------------------------------------------------------------------

# The one-unit run also prints the large-signal grids. Their currents come
# from the model's own form with unequal known terms, an offset and
# common-mode to differential terms that the fit must drop:
#   i = 2e-7 p(vd) (1 - 0.7 c + 0.05 oc + 0.3 od^2) - 1e-9 od
#       + 1e-10 + 4e-9 c - 3e-9 oc
# and a common-mode current that is zero where the common mode has moved by
# -0.8 od^2 - 3 od^4 from a rest offset of -2.4 mV, with a slope that falls
# with the swing.
proc grid_lines {{skip_zero 0} {bend 0} {garble 0}} {
    set text ""
    foreach od {-0.2 -0.1 0 0.1 0.2} {
        foreach oc {-0.06 -0.02 0.02} {
            for {set n 0} {$n < 9} {incr n} {
                for {set m 0} {$m < 9} {incr m} {
                    set vp [expr {-0.125 + 0.025 * $m}]
                    set vn [expr {-0.125 + 0.025 * $n}]
                    set vd [expr {$vp - $vn}]
                    set c  [expr {($vp + $vn) / 2.0}]
                    set p  [expr {$vd - 1.5 * $vd ** 3 + 0.8 * $vd ** 5}]
                    set i  [expr {2e-7 * $p * (1 - 0.7 * $c + 0.05 * $oc + 0.3 * $od ** 2)
                                  - 1e-9 * $od + 1e-10 + 4e-9 * $c - 3e-9 * $oc}]
                    append text "grid $vd $c $od $oc $i\n"
                }
            }
        }
    }
    foreach od {0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25} {
        if {$skip_zero && $od == 0} {
            continue
        }
        set settled [expr {-0.0024 - 0.8 * $od ** 2 - 3.0 * $od ** 4}]
        for {set k 0} {$k <= 16} {incr k} {
            set oc [expr {-0.12 + 0.01 * $k}]
            set i [expr {3.7e-7 * ($oc - $settled) / (1 + 40 * $od ** 2)}]
            if {$bend && $od == 0.1 && $k == 8} {
                set i [expr {-$i - 1e-8}]
            }
            append text "cmgrid $od $oc $i\n"
        }
    }
    if {$garble} {
        append text "grid 0.1 0.0 0.2 0.02\n"
    }
    return $text
}

proc block_log {{skip ""} {points 21} {garble 0}} {
    set text ""
    foreach {name value} {vcm_v 0.5 c_cf 4e-12 c_load 1e-12 gm 2e-7 g_in 3e-10 c_in 4e-13 go 1e-9
                          c_out 2e-13 in_10_a 1.6e-12 in_10k_a 1.8e-13} {
        if {$name ne $skip} {
            append text "$name = $value\n"
        }
    }
    for {set k 0} {$k < $points} {incr k} {
        set v [expr {-0.25 + 0.025 * $k}]
        set i [expr {2e-7 * ($v - 1.5 * $v ** 3 + 0.8 * $v ** 5) + 3e-9 * $v ** 2 + 1e-10}]
        append text "curve $v $i\n"
    }
    if {$garble} {
        append text "curve 0.3 1.2.3e-8\n"
    }
    return $text
}

set block [model::parse_block "[block_log][grid_lines]"]
check "block gm" {[dict get $block gm] == 2e-7}
check "block curve" {[llength [dict get $block curve]] == 42}
check "block grid" {[llength [dict get $block grid]] == 1215}
check "block cm grid" {[llength [dict get $block cmgrid]] == 187}
check "block no grid" {[llength [dict get [model::parse_block [block_log]] grid]] == 0}
refuses "block garbled grid" "unreadable grid line" {model::parse_block "[block_log][grid_lines 0 0 1]"}
refuses "block missing go"      "no figure go"        {model::parse_block [block_log go]}
refuses "block missing g_in"    "no figure g_in"      {model::parse_block [block_log g_in]}
refuses "block missing noise"   "no figure in_10k_a"  {model::parse_block [block_log in_10k_a]}
refuses "block short curve"     "20 points"           {model::parse_block [block_log "" 20]}
refuses "block garbled point"   "unreadable"          {model::parse_block [block_log "" 21 1]}
refuses "block empty"           "no figure"           {model::parse_block ""}

# ------------------------------------------------------------------------------
# Transfer fit
# ------------------------------------------------------------------------------
# The curve above is 2e-7 (v - 1.5 v^3 + 0.8 v^5) with even terms and an
# offset, which the odd part must drop.

lassign [model::odd_fit [dict get $block curve]] a1 a3 a5
check "fit a1" {[near $a1 2e-7 1e-12]}
check "fit k3" {[near [expr {$a3 / $a1}] -1.5 1e-4]}
check "fit k5" {[near [expr {$a5 / $a1}] 0.8 1e-3]}
refuses "fit one-sided" "no point" {model::odd_fit {0.1 1e-8 0.2 2e-8 0.3 3e-8 -0.1 -1e-8}}

# ------------------------------------------------------------------------------
# Large-signal fit
# ------------------------------------------------------------------------------

lassign [model::large_fit [dict get $block grid] $a1 $a3 $a5] kci kco kod
check "large kci" {[near $kci -0.7 1e-3]}
check "large kco" {[near $kco 0.05 1e-3]}
check "large kod" {[near $kod 0.3 1e-3]}
refuses "large few points" "too few" {model::large_fit [lrange [dict get $block grid] 0 50] $a1 $a3 $a5}
refuses "large one swing" "too few output" {model::large_fit [lrange [dict get $block grid] 0 242] $a1 $a3 $a5}

lassign [model::cm_fit [dict get $block cmgrid]] kcm2 kcm4
check "cm kcm2" {[near $kcm2 -0.8 1e-6]}
check "cm kcm4" {[near $kcm4 -3.0 1e-4]}
refuses "cm no zero swing" "none at zero" {model::cm_fit [dict get [model::parse_block "[block_log][grid_lines 1]"] cmgrid]}
refuses "cm bent curve"    "does not rise" {model::cm_fit [dict get [model::parse_block "[block_log][grid_lines 0 1]"] cmgrid]}
# only the offsets above the settled ones, where the current is positive
set above [lmap point [dict get $block cmgrid] {expr {[lindex $point 1] >= 0 ? $point : [continue]}}]
refuses "cm no crossing"   "no zero" {model::cm_fit $above}

# ------------------------------------------------------------------------------
# Noise fit
# ------------------------------------------------------------------------------
# W = 0.8 uV/sqrt(Hz) and a 900 Hz corner give sqrt(91) W at 10 Hz and
# sqrt(1.09) W at 10 kHz.

lassign [model::noise_fit [expr {0.8e-6 * sqrt(91)}] [expr {0.8e-6 * sqrt(1.09)}]] white corner
check "noise white"  {[near $white 0.8e-6 1e-12]}
check "noise corner" {[near $corner 900 1e-6]}
refuses "noise swapped"  "rises"         {model::noise_fit [expr {0.8e-6 * sqrt(1.09)}] [expr {0.8e-6 * sqrt(91)}]}
refuses "noise zero"     "not positive"  {model::noise_fit 0 1e-7}
refuses "noise garbled"  "not positive"  {model::noise_fit nan 1e-7}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Unequal input and output capacitances, so that a swap of the counts on bp
# (three outputs, two inputs) or on lp shows.

set one  [dict replace $block c_out 2e-13 c_in 5e-13]
set block [dict replace $block grid {} cmgrid {}]
set four [dict replace $block gm 8.4e-7 go 4.4e-9 g_in 1.6e-9 c_out 3e-13 c_in 7e-13]
set fit [model::fit $core $one $four]
check "param gm 1"   {[dict get $fit GM_1] == 2e-7}
check "param gm 4"   {[near [dict get $fit GM_4] 2.1e-7 1e-20]}
check "param go 4"   {[near [dict get $fit GO_4] 1.1e-9 1e-20]}
check "param gi 1"   {[near [dict get $fit GI_1] 3e-10 1e-20]}
check "param gi 4"   {[near [dict get $fit GI_4] 4e-10 1e-20]}
check "param c bp 1" {[near [dict get $fit C_BP_1] [expr {6 * 4e-12 + 50e-15 + 0.5e-12 + 3 * 2e-13 + 2 * 5e-13}] 1e-20]}
check "param c lp 1" {[near [dict get $fit C_LP_1] [expr {4 * 4e-12 + 20e-15 + 2e-13 + 5e-13}] 1e-20]}
check "param c bp 4" {[near [dict get $fit C_BP_4] [expr {6 * 4e-12 + 50e-15 + 0.5e-12 + 3 * 3e-13 + 2 * 7e-13}] 1e-20]}
check "param kci"    {[near [dict get $fit KCI] -0.7 1e-3]}
check "param kcm2"   {[near [dict get $fit KCM2] -0.8 1e-6]}
refuses "param no gm" "gm is not positive" {model::fit $core [dict replace $one gm 0] $four}
refuses "param no grid" "too few" {model::fit $core [dict replace $one grid {}] $four}

# ------------------------------------------------------------------------------
# Error figure
# ------------------------------------------------------------------------------

check "error above" {[near [model::error_pct 1050 1000] 5.0 1e-9]}
check "error below" {[near [model::error_pct 950 1000] 5.0 1e-9]}
check "error base"  {[near [model::error_pct 1000 800] 25.0 1e-9]}
refuses "error garbled"   "not a positive number" {model::error_pct abc 1000}
refuses "error no base"   "not a positive number" {model::error_pct 1000 0}

# ------------------------------------------------------------------------------
# Model f0 in Verilator against the loop equations
# ------------------------------------------------------------------------------
# With K3 = K5 = 0 the model is linear, and its f0 must equal the phase zero
# of Gm (Clp s + Glp) / ((Cbp s + Gm + Gbp) (Clp s + Glp) + Gm^2), with the
# losses Gbp = 3 Go + 2 Gi and Glp = Go + Gi.

proc analytic_f0 {gm go gi cbp clp} {
    set gbp [expr {3 * $go + 2 * $gi}]
    set glp [expr {$go + $gi}]
    set low 10.0
    set high 1e5
    for {set k 0} {$k < 100} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set w [expr {2 * acos(-1) * $f}]
        # numerator phase minus denominator phase
        set numerator [expr {atan2($clp * $w, $glp)}]
        set real [expr {($gm + $gbp) * $glp - $cbp * $clp * $w * $w + $gm * $gm}]
        set imag [expr {$w * ($cbp * $glp + ($gm + $gbp) * $clp)}]
        if {$numerator - atan2($imag, $real) > 0} {
            set low $f
        } else {
            set high $f
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc model_f0 {work params} {
    file mkdir $work
    model::write_fit [file join $work nelba_bpf_fit.svh] $params
    set log [model::run_verilator $::root $work]
    if {![regexp {model_f0_hz = (\S+)} $log -> f0]} {
        error "no model_f0_hz"
    }
    return $f0
}

set work [file join $root build tests model_fit]
foreach {name gm go gi cbp clp} {
    plain   2.0e-7 0.0    0.0    36e-12 36e-12
    lossy   2.0e-7 2.0e-9 0.0    38e-12 34e-12
    swapped 2.0e-7 2.0e-9 0.0    34e-12 38e-12
    wells   2.0e-7 1.0e-9 5.0e-9 38e-12 34e-12
} {
    set params [dict create GM_1 $gm GM_4 $gm GO_1 $go GO_4 $go GI_1 $gi GI_4 $gi \
        K3 0 K5 0 KCI 0 KCM2 0 KCM4 0 NOISE_W 0 NOISE_F 0 \
        C_BP_1 $cbp C_BP_4 $cbp C_LP_1 $clp C_LP_4 $clp VCM 0.5]
    if {[catch {model_f0 [file join $work $name] $params} f0]} {
        incr failed
        puts "FAIL model f0 $name: $f0"
        continue
    }
    set expected [analytic_f0 $gm $go $gi $cbp $clp]
    check "model f0 $name" {abs($f0 / $expected - 1) < 2e-3}
    puts [format "model f0 %-8s %.2f Hz, loop equations %.2f Hz" $name $f0 $expected]
}

summary model_fit
