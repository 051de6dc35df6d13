# ==============================================================================
# runs.tcl : files, number lines and Verilator runs
# ==============================================================================
# Shared by the model bench, the logic bench, the model records and the plots.
# Every procedure raises an error rather than return a partial result.

proc read_text {path} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The words of a line, which must be width numbers
proc number_words {line width} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != $width} {
        error "[llength $words] words, not $width: $line"
    }
    foreach word $words {
        if {![string is double -strict $word]} {
            error "not a number '$word': $line"
        }
    }
    return $words
}

# ------------------------------------------------------------------------------
# Verilator
# ------------------------------------------------------------------------------
# One build job and one thread, so that a run takes one core. The options
# after the log (defines, include folders) go to Verilator as they are.

proc verilator_build {top sources objects log args} {
    file delete -force $objects
    if {[catch {exec -ignorestderr verilator --binary --timing -Wno-fatal -j 1 --build-jobs 1 \
            --top-module $top -Mdir $objects {*}$args {*}$sources >& $log}]} {
        error "Verilator build of $top failed, see $log"
    }
    return [file join $objects V$top]
}

# Runs a built model with a time limit and returns its log. A run that
# stops, times out or prints a Verilator error or a $fatal fails.
proc verilator_run {binary log seconds {arguments {}}} {
    set status [catch {exec -ignorestderr timeout $seconds $binary {*}$arguments >& $log} message]
    set text [read_text $log]
    if {$status} {
        error "[file tail $binary] stopped ($message), see $log"
    }
    if {[regexp {(?m)^%Error|\$fatal} $text]} {
        error "[file tail $binary] printed an error, see $log"
    }
    return $text
}
