# ==============================================================================
# noise_contributors_test.tcl : known answers for the noise ranking
# ==============================================================================

set root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases noise]
source [file join $root scripts noise_contributors.tcl]

source [file join $root tests measure known_answers.tcl]
source [file join $root scripts runs.tcl]

proc read_case {name} {
    return [read_text [file join $::cases $name]]
}

# Figures of one report, as a dict
proc figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Ranking in both orders of the dump
# ------------------------------------------------------------------------------
# xb 12 uV, xa 5 uV, xc sqrt(5) = 2.236 uV, rd 0.5 uV; flicker sqrt(9 + 144 +
# 4) = 12.53 uV, the rest sqrt(16 + 1 + 0.25) = 4.153 uV.

foreach file {ranked.txt ranked_reverse.txt} {
    set report [noise_contributors::report [read_case $file] 3]
    set values [figures $report]
    check "$file top1" {abs([dict get $values noise_top1_uv] - 12.0) < 0.01}
    check "$file top2" {abs([dict get $values noise_top2_uv] - 5.0) < 0.01}
    check "$file top3" {abs([dict get $values noise_top3_uv] - 2.236) < 0.01}
    check "$file flicker" {abs([dict get $values noise_flicker_uv] - 12.53) < 0.01}
    check "$file rest" {abs([dict get $values noise_other_uv] - 4.153) < 0.01}
    check "$file names" {[regexp {contributor 1: xb, .* mostly flicker} $report]
                         && [regexp {contributor 2: xa, .* mostly idid} $report]
                         && [regexp {contributor 3: xc, } $report]}
}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

foreach {file words} {
    garbled.txt     "unparsed line"
    short_total.txt "add up to"
    no_total.txt    "no onoise_total"
    orphan.txt      "belongs to no device"
} {
    set caught [catch {noise_contributors::report [read_case $file] 3} message]
    check "$file fails" {$caught && [string match "*$words*" $message]}
}
set caught [catch {noise_contributors::report [read_case ranked.txt] 5} message]
check "more contributors than devices fails" {$caught}

set caught [catch {exec tclsh [file join $root scripts noise_contributors.tcl] \
    [file join $cases missing.txt]} message]
check "missing file fails" {$caught}

summary noise_contributors
