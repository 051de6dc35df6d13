# ==============================================================================
# make_plots.tcl : draws the datasheet plots, the PNGs beside it
# ==============================================================================
# response.png, noise.png, thd.png and wake.png in this folder are generated
# by this script from the model records (build/records, `make records`) and the
# tt runs of the plot decks (build/plots/runs, `make plot-runs`). Data and
# gnuplot scripts stay in build/plots.

set root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set here  [file join $root doc plots]
set build [file join $root build plots]
set runs  [file join $build runs]
set records [file join $root build records]
file mkdir [file join $build data]

source [file join $root scripts runs.tcl]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}


# Numeric rows of a whitespace table. Comments and a header on the first
# line are skipped, and any other line with a word that is not a number fails.
proc read_rows {path columns} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {$number == 1 && ![string is double -strict [lindex $words 0]]} {
            continue
        }
        if {[catch {lappend rows [number_words $line $columns]} message]} {
            fail "$path:$number: $message"
        }
    }
    if {[llength $rows] == 0} {
        fail "no data in $path"
    }
    return $rows
}

# The one run folder of a bench at tt, or at tt and units=count
proc run_folder {group bench {count ""}} {
    global runs
    set base [file join $runs $group spec $bench]
    if {$count eq ""} {
        set found [glob -nocomplain -type d [file join $base tt]]
    } else {
        set found {}
        foreach folder [glob -nocomplain -type d [file join $base tt_units_*]] {
            if {[regexp "^tt_units_${count}(\\.0)?\$" [file tail $folder]]} {
                lappend found $folder
            }
        }
    }
    if {[llength $found] != 1} {
        fail "expected one run of $bench[expr {$count ne {} ? " at $count units" : {}}] under $base,\
            found [llength $found]; run make plot-runs"
    }
    return [lindex $found 0]
}

proc figure {log name} {
    if {![regexp "(?m)^$name\\s*=\\s*(\\S+)" [read_text $log] -> value] || ![string is double -strict $value]} {
        fail "$log printed no $name"
    }
    return $value
}

proc write_data {name rows} {
    global build
    set path [file join $build data $name]
    write_text $path "[join [lmap row $rows {join $row { }}] \n]\n"
    return $path
}

proc gnuplot {name script} {
    global build here
    set path [file join $build $name.gp]
    set png  [file join $here $name.png]
    write_text $path "set terminal pngcairo size 640,420 font 'sans,9'\nset output '$png'\n$script"
    # a warning (an empty data file, a bad range) fails as well
    if {[catch {exec gnuplot $path 2>@1} message] || $message ne ""} {
        fail "gnuplot on $path: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    puts "plots: [file tail $png] ([expr {[file size $png] / 1024}] kB)"
}

set colours {1 "#1f4e9c" 2 "#c0392b" 4 "#2e8b57"}

# ------------------------------------------------------------------------------
# Band-pass response
# ------------------------------------------------------------------------------

set model [read_rows [file join $records model_response.dat] 4]
set folder [run_folder ac_noise plot_ac]
foreach count {1 2 4} {
    set data($count) [write_data response_transistor_${count}u.dat \
        [read_rows [file join $folder plot_ac_${count}u.dat] 3]]
    set mine [lmap row $model {expr {[lindex $row 0] == $count ? [lrange $row 1 end] : [continue]}}]
    set modelled($count) [write_data response_model_${count}u.dat $mine]
}

set gain_plot {}
set phase_plot {}
foreach count {1 2 4} {
    set colour [dict get $colours $count]
    set unit [expr {$count == 1 ? "unit" : "units"}]
    lappend gain_plot "'$data($count)' using 1:2 with lines lw 1.5 lc rgb '$colour' title '$count $unit'" \
        "'$modelled($count)' using 1:2 with points pt 6 ps 0.8 lc rgb '$colour' notitle"
    lappend phase_plot "'$data($count)' using 1:3 with lines lw 1.5 lc rgb '$colour' notitle" \
        "'$modelled($count)' using 1:3 with points pt 6 ps 0.8 lc rgb '$colour' notitle"
}
lappend gain_plot "NaN with lines lw 1.5 lc rgb '#555555' title 'lines: transistor'" \
    "NaN with points pt 6 ps 0.8 lc rgb '#555555' title 'points: model'"
gnuplot response "
set multiplot title 'Band-pass response at tt: extracted transconductor (plot\\_ac) and model (tt fit)'
set logscale x
set xrange \[100:20000\]
set grid
set lmargin 9
set rmargin 3
set size 1,0.58
set origin 0,0.38
set ylabel 'gain (dB)'
set yrange \[-30:3\]
set format x ''
set key bottom center horizontal maxrows 1 font 'sans,8'
plot [join $gain_plot {, }]
set size 1,0.40
set origin 0,0
set format x '%g'
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
set yrange \[-100:100\]
set ytics 45
plot [join $phase_plot {, }]
unset multiplot
"

# ------------------------------------------------------------------------------
# Output noise spectrum
# ------------------------------------------------------------------------------

set folder [run_folder ac_noise plot_noise]
set transistor [lmap row [read_rows [file join $folder plot_noise.dat] 2] {
    list [lindex $row 0] [expr {1e9 * [lindex $row 1]}]
}]
set spectrum [read_rows [file join $records model_spectrum.dat] 6]
set transistor_noise [write_data noise_transistor.dat $transistor]
set model_noise [write_data noise_model.dat $spectrum]
if {![regexp {seed (\d+), ([0-9.]+) s} [read_text [file join $records model_spectrum.dat]] -> seed seconds]} {
    fail "model_spectrum.dat names no seed and length"
}
set transistor_uv [figure [file join $folder run.log] vn_uv]
set model_summary [read_text [file join $records model_spectrum.summary]]
if {![regexp {(?m)^vn_uv\s+=\s+(\S+)} $model_summary -> model_uv]} {
    fail "model_spectrum.summary holds no vn_uv"
}
gnuplot noise "
set title 'Differential output noise, one unit, tt'
set logscale xy
set xrange \[10:20000\]
set yrange \[50:20000\]
set grid
set xlabel 'frequency (Hz)'
set ylabel 'density (nV/sqrt(Hz))'
set key top right font 'sans,8'
plot '$transistor_noise' using 1:2 with lines lw 1.5 lc rgb '#1f4e9c' \\
        title sprintf('transistor .noise (plot\\_noise), %.1f uV rms 10 Hz to 20 kHz', $transistor_uv), \\
     '$model_noise' using 1:2 with points pt 6 ps 0.8 lc rgb '#c0392b' \\
        title sprintf('model (tt fit), ${seconds} s record, seed ${seed}, %.1f uV rms', $model_uv)
"

# ------------------------------------------------------------------------------
# THD against amplitude
# ------------------------------------------------------------------------------

set model [read_rows [file join $records model_thd.dat] 12]
set thd_plot {}
foreach count {1 2 4} {
    set colour [dict get $colours $count]
    set unit [expr {$count == 1 ? "unit" : "units"}]
    set mine [lmap row $model {
        expr {[lindex $row 0] == $count ? [list [lindex $row 2] [lindex $row 8]] : [continue]}
    }]
    set path [write_data thd_model_${count}u.dat $mine]
    lappend thd_plot "'$path' using 1:2 with linespoints lw 1.5 pt 6 ps 0.8 lc rgb '$colour'\
        title 'model, $count $unit, $count kHz'"
    if {$count == 1} {
        set log [file join $records transistor spec thd tt_units_1 run.log]
    } else {
        set log [file join [run_folder thd plot_thd $count] run.log]
    }
    set path [write_data thd_transistor_${count}u.dat [list [list 200 [figure $log thd_db]]]]
    lappend thd_plot "'$path' using 1:2 with points pt 7 ps 1.3 lc rgb '$colour'\
        title 'transistor, $count $unit, 200 mVpp'"
}
gnuplot thd "
set title 'THD at 1, 2 and 4 kHz: model (tt fit) and extracted transconductor (tt)'
set logscale x
set xrange \[15:500\]
set yrange \[-120:-30\]
set xtics (20, 50, 100, 200, 300, 400)
set grid
set xlabel 'differential input (mVpp)'
set ylabel 'THD, harmonics 2 to 5 (dB)'
set key bottom right font 'sans,8'
set arrow from 15,-40 to 500,-40 nohead dt 2 lc rgb '#555555'
set label 'limit, 200 mVpp, one unit' at 17,-37 font 'sans,8'
plot [join $thd_plot {, }]
"

# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
# Time from en crossing half the supply. The output common mode is drawn
# above, en and rdy below, with the band of 10 mV about the settled level.

set level_plot {}
set pin_plot {}
foreach count {1 4} {
    set folder [run_folder wake plot_wake $count]
    set rows [read_rows [file join $folder plot_wake.dat] 5]
    set t_en [figure [file join $folder run.log] t_en]
    set shifted [lmap row $rows {
        list [expr {1e6 * ([lindex $row 0] - $t_en)}] [lindex $row 1] [lindex $row 2] [lindex $row 3]
    }]
    set path [write_data wake_${count}u.dat $shifted]
    set colour [dict get $colours $count]
    set unit [expr {$count == 1 ? "unit" : "units"}]
    lappend level_plot "'$path' using 1:4 with lines lw 1.5 lc rgb '$colour' title '$count $unit'"
    lappend pin_plot "'$path' using 1:3 with lines lw 1.5 lc rgb '$colour' title 'rdy, $count $unit'"
    if {$count == 1} {
        set settled [figure [file join $folder run.log] ocm_end_v]
        lappend pin_plot "'$path' using 1:2 with lines lw 1 lc rgb '#888888' title 'en'"
    }
}
set low  [expr {$settled - 0.01}]
set high [expr {$settled + 0.01}]
gnuplot wake "
set multiplot title 'Wake-up at tt: extracted transconductor, schematic bias, power switch and logic (plot\\_wake)'
set xrange \[-10:130\]
set grid
set lmargin 9
set rmargin 3
set size 1,0.62
set origin 0,0.33
set format x ''
set ylabel 'output common mode (V)'
set yrange \[0:0.6\]
set key bottom right font 'sans,8'
set arrow from -10,$low to 130,$low nohead dt 3 lc rgb '#555555'
set arrow from -10,$high to 130,$high nohead dt 3 lc rgb '#555555'
set label '10 mV band' at 100,[expr {$settled - 0.035}] font 'sans,8'
plot [join $level_plot {, }]
unset arrow
unset label
set size 1,0.35
set origin 0,0
set format x '%g'
set xlabel 'time from en (us)'
set ylabel 'en, rdy (V)'
set yrange \[-0.1:1.2\]
set ytics 0.5
set key center right font 'sans,8'
plot [join $pin_plot {, }]
unset multiplot
"
