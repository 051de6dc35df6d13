# ==============================================================================
# model_records.tcl : long records of the real-number model
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root records welch.tcl]
source [file join $root scripts runs.tcl]

set out  [file join $root build records]
set work [file join $out model]
set transistor_runs [file join $out transistor spec]
set nodes_runs      [file join $out nodes spec]
set channel_runs    [file join $out channel spec]

# Spectrum record
set record_s      16.0    ;# s
set settle_s      0.5     ;# s, flicker sections settle after rdy
set split_hz      200.0   ;# coarse record below, fine record above
set fine_length   4096    ;# 30.5 Hz a bin at 125 kHz
set coarse_by     32      ;# further boxcar, 3906 Hz
set coarse_length 4096    ;# 0.95 Hz a bin

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Model benches in Verilator
# ------------------------------------------------------------------------------

# The bench builds in its own folder under the work folder (by default its
# name), with any further Verilator options.
proc run_bench {bench arguments minutes {folder ""} {options {}}} {
    global root work
    set folder [file join $work [expr {$folder eq "" ? $bench : $folder}]]
    file mkdir $folder
    set sources [list [file join $root models nelba_bpf.sv] [file join $root models nelba_ch4.sv] \
        [file join $root logic nelba_ctrl.sv] [file join $root benches $bench.sv]]
    if {[catch {
        set binary [verilator_build $bench $sources [file join $folder obj] \
            [file join $folder verilator.log] {*}$options]
        set text [verilator_run $binary [file join $folder run.log] [expr {60 * $minutes}] $arguments]
    } message]} {
        fail $message
    }
    if {[regexp {(?m)^model: } $text]} {
        fail "$bench stopped, see [file join $folder run.log]"
    }
    if {![regexp {Verilog \$finish} $text]} {
        fail "$bench did not reach \$finish, see [file join $folder run.log]"
    }
    return $text
}

# Bench lines "tag name=value name=value ...", every value a number
proc bench_rows {text tag} {
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set row [dict create]
        foreach field [lrange $words 1 end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> name value] || ![string is double -strict $value]} {
                fail "unparsed bench line: $line"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

proc write_summary {path pairs} {
    set text ""
    foreach {name value} $pairs {
        append text [format "%-24s = %s\n" $name $value]
    }
    write_text $path $text
    puts -nonewline $text
}

proc read_summary {path} {
    if {![file exists $path]} {
        fail "no $path, run its record first"
    }
    set values [dict create]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s+=\s+(\S+)$} $line -> name value]} {
            fail "unparsed line in $path: $line"
        }
        dict set values $name $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# THD against amplitude
# ------------------------------------------------------------------------------

proc record_thd {} {
    global out
    set rows [bench_rows [run_bench model_thd_tb {} 10] thd]
    if {[llength $rows] != 18} {
        fail "THD record has [llength $rows] points, not 18"
    }
    set names {units f_hz vpp_mv out_pk_mv hd2_db hd3_db hd4_db hd5_db thd_db gain_db lp_hd3_db cm_2f_mv}
    set text "# model, tt fit, noise off: THD from harmonics 2 to 5\n# [join $names { }]\n"
    set summary {}
    foreach row $rows {
        append text [join [lmap name $names {dict get $row $name}] " "] \n
        if {[dict get $row vpp_mv] == 200.0} {
            set count [dict get $row units]
            lappend summary thd_200mvpp_${count}u_db [dict get $row thd_db] \
                hd3_200mvpp_${count}u_db [dict get $row hd3_db] \
                gain_200mvpp_${count}u_db [dict get $row gain_db] \
                lp_hd3_200mvpp_${count}u_db [dict get $row lp_hd3_db] \
                cm_2f_200mvpp_${count}u_mv [dict get $row cm_2f_mv]
        }
    }
    write_text [file join $out model_thd.dat] $text
    write_summary [file join $out model_thd.summary] $summary
}

# ------------------------------------------------------------------------------
# Band-pass response
# ------------------------------------------------------------------------------

proc record_response {} {
    global out
    set text [run_bench model_response_tb {} 10]
    set points  [bench_rows $text response]
    set figures [bench_rows $text figures]
    if {[llength $points] != 72 || [llength $figures] != 3} {
        fail "response record has [llength $points] points and [llength $figures] sets of figures"
    }
    set data "# model, tt fit, noise off: 10 mV peak in\n# units f_hz gain_db phase_deg\n"
    foreach row $points {
        append data [join [lmap name {units f_hz gain_db phase_deg} {dict get $row $name}] " "] \n
    }
    write_text [file join $out model_response.dat] $data

    set summary {}
    foreach row $figures {
        set count [dict get $row units]
        foreach {name key} {f0 f0_hz peak peak_db flo flo_hz fhi fhi_hz} {
            set $name [dict get $row $key]
        }
        lappend summary f0_${count}u_hz $f0 gpk_${count}u_db $peak flo_${count}u_hz $flo \
            fhi_${count}u_hz $fhi q_${count}u [format %.5f [expr {$f0 / ($fhi - $flo)}]]
        set centre($count) $f0
    }
    lappend summary f0_ratio [format %.5f [expr {$centre(4) / $centre(1)}]]
    write_summary [file join $out model_response.summary] $summary
}

# ------------------------------------------------------------------------------
# Output noise spectrum
# ------------------------------------------------------------------------------
# Two periodograms of one record: the bench's 125 kHz samples above split_hz,
# and a further boxcar of coarse_by samples, with finer bins, below. Each
# boxcar's droop is divided out. Densities are the mean over a band about
# each point, a twentieth of a decade wide above split_hz and a tenth below.
# The wider band below halves the scatter of the few coarse segments, and the
# spectrum there falls nearly as 1/f, which such a band averages to within
# 0.2 %.

proc boxcar_droop {f steps step_s} {
    set x [expr {acos(-1.0) * $f * $step_s}]
    if {$x == 0.0} {
        return 1.0
    }
    return [expr {(sin($steps * $x) / ($steps * sin($x))) ** 2}]
}

proc record_spectrum {} {
    global out work record_s settle_s split_hz fine_length coarse_by coarse_length
    welch::self_test

    file mkdir [file join $work model_spectrum_tb]
    set raw [file join $work model_spectrum_tb record.txt]
    set text [run_bench model_spectrum_tb [list +record=$raw +seconds=$record_s +settle=$settle_s] 15]
    foreach name {sample_s step_s decimate seed} {
        if {![regexp "spectrum_$name = (\\S+)" $text -> $name] || ![string is double -strict [set $name]]} {
            fail "spectrum bench printed no $name"
        }
    }
    set samples {}
    foreach line [split [read_text $raw] \n] {
        if {$line eq ""} {
            continue
        }
        if {![string is double -strict $line]} {
            fail "unparsed sample in $raw: $line"
        }
        lappend samples $line
    }
    set rate [expr {1.0 / $sample_s}]
    set expected [expr {int(round($record_s * $rate))}]
    if {abs([llength $samples] - $expected) > 1} {
        fail "spectrum record has [llength $samples] samples, not $expected"
    }

    set coarse {}
    for {set i 0} {$i + $coarse_by <= [llength $samples]} {incr i $coarse_by} {
        lappend coarse [expr {[tcl::mathop::+ {*}[lrange $samples $i [expr {$i + $coarse_by - 1}]]] / $coarse_by}]
    }

    set fine   [welch::periodogram $samples $rate $fine_length]
    set low    [welch::periodogram $coarse [expr {$rate / $coarse_by}] $coarse_length]

    set data "# model, tt fit, NOISE_W and NOISE_F defaults, seed $seed, $record_s s, one unit\n"
    append data "# f_hz density_nv standard_error_pct bins segments equations_nv\n"
    set parameters [model_defaults]
    set summary {}
    for {set j 0} {$j <= 66} {incr j} {
        set f [expr {10.0 * 10.0 ** ($j / 20.0)}]
        set half_band [expr {$f < $split_hz ? 1.0 / 20.0 : 1.0 / 40.0}]
        set lower [expr {$f * 10.0 ** (-$half_band)}]
        set upper [expr {$f * 10.0 ** $half_band}]
        if {$f < $split_hz} {
            set result $low
            set steps [expr {$decimate * $coarse_by}]
        } else {
            set result $fine
            set steps $decimate
        }
        lassign [welch::band $result $lower $upper] power error bins
        set droop [boxcar_droop $f $steps $step_s]
        set density [expr {sqrt($power / $droop)}]
        set error_pct [expr {50.0 * $error / $power}]
        append data [format "%.4f %.3f %.2f %d %d %.3f\n" $f [expr {1e9 * $density}] $error_pct $bins \
            [dict get $result segments] [expr {1e9 * [linear_density $parameters $f]}]]
        foreach {at name} {0 vn_10hz 20 vn_100hz 40 vn_1khz 60 vn_10khz} {
            if {$j == $at} {
                lappend summary ${name}_nv [format %.2f [expr {1e9 * $density}]] \
                    ${name}_error_pct [format %.2f $error_pct]
            }
        }
    }
    write_text [file join $out model_spectrum.dat] $data

    # integrated noise over 10 Hz to 20 kHz, bin by bin
    set total 0.0
    foreach {result steps from to} [list $low [expr {$decimate * $coarse_by}] 10.0 $split_hz \
            $fine $decimate $split_hz 20.0e3] {
        set df [dict get $result df]
        set k 0
        foreach value [dict get $result density] {
            set f [expr {$k * $df}]
            if {$f >= $from && $f < $to} {
                set total [expr {$total + $value * $df / [boxcar_droop $f $steps $step_s]}]
            }
            incr k
        }
    }
    set rms [expr {sqrt($total)}]
    lappend summary vn_uv [format %.3f [expr {1e6 * $rms}]] \
        dr_db [format %.3f [expr {20.0 * log10(0.0707 / $rms)}]] \
        record_s $record_s seed $seed \
        fine_segments [dict get $fine segments] coarse_segments [dict get $low segments]
    write_summary [file join $out model_spectrum.summary] $summary
    file delete $raw
}

# ------------------------------------------------------------------------------
# Density from the model's equations
# ------------------------------------------------------------------------------
# The loop linearised about zero, with the parameter defaults read from the
# model and its flicker sections (poles 1 Hz to 10 kHz, a decade apart). The
# record's scatter at low frequency is large, so the comparison also gives
# the density that the model's equations predict at one unit.

proc model_defaults {} {
    global root
    set values [dict create]
    set text [read_text [file join $root models nelba_bpf.sv]]
    foreach name {GM_1 GO_1 GI_1 C_BP_1 C_LP_1 NOISE_W NOISE_F} {
        if {![regexp "parameter\\s+real\\s+$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]
                || ![string is double -strict $value]} {
            fail "no default for $name in models/nelba_bpf.sv"
        }
        dict set values $name $value
    }
    return $values
}

proc linear_density {parameters f} {
    dict with parameters {}
    set w [expr {2.0 * acos(-1.0) * $f}]

    # losses of lp (one output, one input) and bp (three outputs, two inputs)
    set g_lp [expr {$GO_1 + $GI_1}]
    set g_bp [expr {3.0 * $GO_1 + 2.0 * $GI_1}]

    # integrator Gm / (jw C_LP + g_lp), and the bp node's admittance
    set lossy [expr {$g_lp ** 2 + ($w * $C_LP_1) ** 2}]
    set ratio_2 [expr {$GM_1 ** 2 / $lossy}]
    set real_part [expr {$GM_1 + $g_bp + $GM_1 ** 2 * $g_lp / $lossy}]
    set imag_part [expr {$w * $C_BP_1 - $GM_1 ** 2 * $w * $C_LP_1 / $lossy}]
    set gain_2 [expr {$GM_1 ** 2 / ($real_part ** 2 + $imag_part ** 2)}]

    set sections 0.0
    foreach pole {1.0 10.0 100.0 1000.0 10000.0} {
        set sections [expr {$sections + 2.0 / (acos(-1.0) * $pole) / (1.0 + ($f / $pole) ** 2)}]
    }
    set input [expr {$NOISE_W ** 2 * (1.0 + $NOISE_F * log(10.0) * $sections)}]

    # input, damping and feedback transconductors, then the integrator's
    return [expr {sqrt($gain_2 * $input * (3.0 + $ratio_2))}]
}

# ------------------------------------------------------------------------------
# Comparison with the transistor runs
# ------------------------------------------------------------------------------
# The tt runs of the ac, thd and noise benches, and of the thd_nodes deck,
# made by `make records-transistor` into build/records/transistor and
# build/records/nodes.

proc transistor_figures {bench folder names {runs ""}} {
    global transistor_runs
    if {$runs eq ""} {
        set runs $transistor_runs
    }
    set log [file join $runs $bench $folder run.log]
    if {![file exists $log]} {
        fail "no transistor run $log, run make records-transistor"
    }
    set text [read_text $log]
    set values [dict create]
    foreach name $names {
        if {![regexp "(?m)^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            fail "transistor run $log printed no $name"
        }
        dict set values $name $value
    }
    return $values
}

proc compare_row {record figure unit model transistor kind {error_pct ""}} {
    switch $kind {
        ratio {
            set difference [expr {100.0 * ($model - $transistor) / $transistor}]
            set shown [format "%+.2f %%" $difference]
        }
        db {
            # a level in dB, compared as the ratio of the two amplitudes
            set difference [expr {100.0 * (10.0 ** (($model - $transistor) / 20.0) - 1.0)}]
            set shown [format "%+.2f dB (%+.1f %%)" [expr {$model - $transistor}] $difference]
        }
        gain_db {
            set difference [expr {100.0 * (10.0 ** (($model - $transistor) / 20.0) - 1.0)}]
            set shown [format "%+.3f dB (%+.2f %%)" [expr {$model - $transistor}] $difference]
        }
    }
    set verdict [expr {abs($difference) <= 5.0 ? "within 5 %" : "DIFFERS by more than 5 %"}]
    if {$error_pct ne ""} {
        append verdict [format ", record error %.1f %%" $error_pct]
    }
    return [format "%-10s %-26s %-6s %12.4g %12.4g  %-24s %s\n" $record $figure $unit $model \
        $transistor $shown $verdict]
}

proc limit_row {figure unit value low high} {
    set met [expr {($low eq "" || $value >= $low) && ($high eq "" || $value <= $high)}]
    set bounds [string trim "[expr {$low ne {} ? "at least $low" : {}}] [expr {$high ne {} ? "at most $high" : {}}]"]
    return [format "%-26s %-6s %12.4g  %-28s %s\n" $figure $unit $value $bounds \
        [expr {$met ? "met" : "MISSED"}]]
}

proc compare {} {
    global out
    set thd      [read_summary [file join $out model_thd.summary]]
    set response [read_summary [file join $out model_response.summary]]
    set spectrum [read_summary [file join $out model_spectrum.summary]]
    set ac [transistor_figures ac tt {f0_1u_hz q_1u gpk_1u_db f0_4u_hz q_4u gpk_4u_db f0_ratio}]
    set td [transistor_figures thd tt_units_1 {thd_db hd3_db gain_db}]
    set tn [transistor_figures thd_nodes tt {lp_hd3_db cm_bp_2f_mv} $::nodes_runs]
    set nz [transistor_figures noise tt_units_1 {vn_uv dr_db vn_10hz_nv vn_100hz_nv vn_1khz_nv vn_10khz_nv}]

    set text "# model (tt fit) against the transistor runs (extracted transconductor, tt)\n"
    append text [format "# %-8s %-26s %-6s %12s %12s  %-24s %s\n" record figure unit model transistor \
        difference verdict]
    append text [compare_row thd thd_200mvpp_1u dB [dict get $thd thd_200mvpp_1u_db] [dict get $td thd_db] db]
    append text [compare_row thd hd3_200mvpp_1u dB [dict get $thd hd3_200mvpp_1u_db] [dict get $td hd3_db] db]
    append text [compare_row thd gain_1khz_1u dB [dict get $thd gain_200mvpp_1u_db] [dict get $td gain_db] gain_db]
    append text [compare_row thd lp_hd3_200mvpp_1u dB [dict get $thd lp_hd3_200mvpp_1u_db] \
        [dict get $tn lp_hd3_db] db]
    append text [compare_row thd cm_2f_200mvpp_1u mV [dict get $thd cm_2f_200mvpp_1u_mv] \
        [dict get $tn cm_bp_2f_mv] ratio]
    foreach count {1 4} {
        append text [compare_row response f0_${count}u Hz [dict get $response f0_${count}u_hz] \
            [dict get $ac f0_${count}u_hz] ratio]
        append text [compare_row response q_${count}u "" [dict get $response q_${count}u] \
            [dict get $ac q_${count}u] ratio]
        append text [compare_row response gpk_${count}u dB [dict get $response gpk_${count}u_db] \
            [dict get $ac gpk_${count}u_db] gain_db]
    }
    append text [compare_row response f0_ratio "" [dict get $response f0_ratio] [dict get $ac f0_ratio] ratio]
    foreach name {vn_10hz vn_100hz vn_1khz vn_10khz} {
        append text [compare_row spectrum $name nV/rtHz [dict get $spectrum ${name}_nv] \
            [dict get $nz ${name}_nv] ratio [dict get $spectrum ${name}_error_pct]]
    }
    set parameters [model_defaults]
    foreach {name f} {vn_10hz 10.0 vn_100hz 100.0 vn_1khz 1000.0 vn_10khz 10000.0} {
        append text [compare_row equations $name nV/rtHz [expr {1e9 * [linear_density $parameters $f]}] \
            [dict get $nz ${name}_nv] ratio]
    }
    append text [compare_row spectrum vn_10hz_20khz uV [dict get $spectrum vn_uv] [dict get $nz vn_uv] ratio]
    append text [compare_row spectrum dr dB [dict get $spectrum dr_db] [dict get $nz dr_db] gain_db]

    append text "\n# model figures against the specification's limits\n"
    append text [limit_row thd_200mvpp_1u dB [dict get $thd thd_200mvpp_1u_db] "" -40]
    append text [limit_row gain_1khz_1u dB [dict get $thd gain_200mvpp_1u_db] -1 1]
    append text [limit_row f0_1u Hz [dict get $response f0_1u_hz] 750 1250]
    append text [limit_row f0_ratio "" [dict get $response f0_ratio] 3.4 4.6]
    foreach count {1 4} {
        append text [limit_row q_${count}u "" [dict get $response q_${count}u] 0.9 1.1]
        append text [limit_row gpk_${count}u dB [dict get $response gpk_${count}u_db] -1 1]
    }
    append text [limit_row dr dB [dict get $spectrum dr_db] 55 ""]
    append text [limit_row dr_stretch dB [dict get $spectrum dr_db] 62 ""]

    write_text [file join $out comparison.txt] $text
    puts -nonewline $text
}

# ------------------------------------------------------------------------------
# Fourth-order channel
# ------------------------------------------------------------------------------
# The channel model's response at one and four units, noise off and the tt
# fit, against the channel's ac bench at tt, which `make records-channel`
# runs into build/records/channel.

proc record_channel {} {
    global out channel_runs
    set text [run_bench model_ch4_response_tb {} 10]
    set figures [bench_rows $text figures]
    if {[llength $figures] != 2} {
        fail "channel record has [llength $figures] sets of figures, not 2"
    }
    set model [dict create]
    foreach row $figures {
        set count [dict get $row units]
        foreach {name key} {f0 f0_hz gpk peak_db flo flo_hz fhi fhi_hz bw bw_hz} {
            dict set model ${name}_${count}u [dict get $row $key]
        }
    }

    set names {}
    foreach count {1 4} {
        lappend names f0_${count}u_hz gpk_${count}u_db flo_${count}u_hz fhi_${count}u_hz bw_${count}u_hz
    }
    set ac [transistor_figures ch4_ac tt $names $channel_runs]

    set text "# channel model (tt fit) against the channel's transistor run (extracted leaves, tt)\n"
    append text [format "# %-8s %-26s %-6s %12s %12s  %-24s %s\n" record figure unit model transistor \
        difference verdict]
    foreach count {1 4} {
        foreach {name unit kind} {f0 Hz ratio bw Hz ratio flo Hz ratio fhi Hz ratio gpk dB gain_db} {
            set suffix [expr {$unit eq "dB" ? "db" : "hz"}]
            append text [compare_row channel ${name}_${count}u $unit [dict get $model ${name}_${count}u] \
                [dict get $ac ${name}_${count}u_$suffix] $kind]
        }
    }
    write_text [file join $out channel.txt] $text
    puts -nonewline $text
}

# ------------------------------------------------------------------------------
# Distortion at every corner
# ------------------------------------------------------------------------------
# The model with each corner's fit, from the model bench's run folders that
# `make records-corners` makes in build/records/corners, against the thd
# bench's run at the same corner: 200 mVpp at 1 kHz and one unit.

proc record_corners {} {
    global out
    set runs [file join $out corners spec]
    set text "# model (each corner's fit) against the thd bench (extracted transconductor), 200 mVpp, 1 kHz, one unit\n"
    append text [format "# %-6s %12s %12s %10s %12s %12s %10s %12s\n" corner model_thd_db \
        transistor_thd_db difference model_gain_db transistor_gain_db difference model_cm_2f_mv]
    set summary {}
    foreach corner {tt slow fast} {
        set fit [file join $runs model $corner]
        if {![file exists [file join $fit nelba_bpf_fit.svh]]} {
            fail "no fit file in $fit, run make records-corners"
        }
        set rows [bench_rows [run_bench model_thd_tb {} 10 model_thd_tb_$corner \
            [list +define+FITTED -I$fit -I[file join $::root benches]]] thd]
        set model ""
        foreach row $rows {
            if {[dict get $row units] == 1 && [dict get $row vpp_mv] == 200.0} {
                set model $row
            }
        }
        if {$model eq ""} {
            fail "the model run at $corner printed no point at 200 mVpp and one unit"
        }
        set td [transistor_figures thd ${corner}_units_1 {thd_db gain_db} $runs]
        set thd_difference  [expr {[dict get $model thd_db] - [dict get $td thd_db]}]
        set gain_difference [expr {[dict get $model gain_db] - [dict get $td gain_db]}]
        append text [format "  %-6s %12.2f %12.2f %+10.2f %12.3f %12.3f %+10.3f %12.3f\n" $corner \
            [dict get $model thd_db] [dict get $td thd_db] $thd_difference \
            [dict get $model gain_db] [dict get $td gain_db] $gain_difference [dict get $model cm_2f_mv]]
        lappend summary thd_${corner}_model_db [dict get $model thd_db] \
            thd_${corner}_transistor_db [dict get $td thd_db] \
            thd_${corner}_difference_db [format %.3f $thd_difference] \
            gain_${corner}_difference_db [format %.4f $gain_difference]
    }
    write_text [file join $out corners.txt] $text
    puts -nonewline $text
    write_summary [file join $out corners.summary] $summary
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

file mkdir $work
switch -- [lindex $argv 0] {
    thd      { record_thd }
    response { record_response }
    spectrum { record_spectrum }
    compare  { compare }
    corners  { record_corners }
    channel  { record_channel }
    default  { fail "usage: tclsh records/model_records.tcl thd|response|spectrum|compare|corners|channel" }
}
