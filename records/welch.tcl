# ==============================================================================
# welch.tcl : radix-2 FFT and averaged periodogram
# ==============================================================================

namespace eval welch {
    variable tables
    array set tables {}
}

# ------------------------------------------------------------------------------
# FFT
# ------------------------------------------------------------------------------

proc welch::power_of_two {n} {
    return [expr {$n >= 2 && ($n & ($n - 1)) == 0}]
}

# Bit-reversed order and twiddles, kept for each length
proc welch::tables {n} {
    variable tables
    if {[info exists tables($n)]} {
        return $tables($n)
    }
    if {![power_of_two $n]} {
        error "FFT length $n is not a power of two"
    }
    set bits [expr {int(round(log($n) / log(2)))}]
    set order {}
    for {set i 0} {$i < $n} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($i >> $b) & 1)}]
        }
        lappend order $reversed
    }
    set cosines {}
    set sines {}
    for {set k 0} {$k < $n / 2} {incr k} {
        lappend cosines [expr {cos(-2.0 * acos(-1.0) * $k / $n)}]
        lappend sines   [expr {sin(-2.0 * acos(-1.0) * $k / $n)}]
    }
    set tables($n) [list $order $cosines $sines]
    return $tables($n)
}

# In-place decimation in time, forward transform, no scaling
proc welch::fft {re im} {
    set n [llength $re]
    if {[llength $im] != $n} {
        error "FFT parts of unequal length"
    }
    lassign [tables $n] order cosines sines
    set xr {}
    set xi {}
    foreach index $order {
        lappend xr [lindex $re $index]
        lappend xi [lindex $im $index]
    }
    for {set size 2} {$size <= $n} {incr size $size} {
        set half   [expr {$size / 2}]
        set stride [expr {$n / $size}]
        for {set m 0} {$m < $half} {incr m} {
            set wr [lindex $cosines [expr {$m * $stride}]]
            set wi [lindex $sines [expr {$m * $stride}]]
            for {set a $m} {$a < $n} {incr a $size} {
                set b  [expr {$a + $half}]
                set br [lindex $xr $b]
                set bi [lindex $xi $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $xr $a]
                set ai [lindex $xi $a]
                lset xr $b [expr {$ar - $tr}]
                lset xi $b [expr {$ai - $ti}]
                lset xr $a [expr {$ar + $tr}]
                lset xi $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $xr $xi]
}

# ------------------------------------------------------------------------------
# Averaged periodogram
# ------------------------------------------------------------------------------
# Hann segments of length, half overlapped, mean removed from each. Two real
# segments go through one complex transform as its real and imaginary parts
# and are separated by the symmetry of their spectra. The density is one-sided,
# in V^2/Hz, for bins 0 to length/2.
#
# Returns a dict: df, segments, density (the mean over segments) and
# per_segment (each segment's density), the last for the scatter of a band.

proc welch::periodogram {samples rate length} {
    if {![power_of_two $length]} {
        error "segment length $length is not a power of two"
    }
    set total [llength $samples]
    set hop [expr {$length / 2}]
    set count [expr {($total - $length) / $hop + 1}]
    if {$count < 2} {
        error "record of $total samples is too short for segments of $length"
    }

    set window {}
    set energy 0.0
    for {set i 0} {$i < $length} {incr i} {
        set w [expr {0.5 - 0.5 * cos(2.0 * acos(-1.0) * $i / $length)}]
        lappend window $w
        set energy [expr {$energy + $w * $w}]
    }
    set half [expr {$length / 2}]
    set scale [expr {2.0 / ($rate * $energy)}]

    set segments {}
    for {set s 0} {$s < $count} {incr s} {
        set start [expr {$s * $hop}]
        lappend segments [lrange $samples $start [expr {$start + $length - 1}]]
    }

    set per_segment {}
    for {set s 0} {$s < $count} {incr s 2} {
        set first [windowed [lindex $segments $s] $window]
        if {$s + 1 < $count} {
            set second [windowed [lindex $segments [expr {$s + 1}]] $window]
        } else {
            set second [lrepeat $length 0.0]
        }
        lassign [fft $first $second] xr xi
        set one {}
        set two {}
        for {set k 0} {$k <= $half} {incr k} {
            set mirror [expr {($length - $k) % $length}]
            set pr [lindex $xr $k]
            set pi [lindex $xi $k]
            set qr [lindex $xr $mirror]
            set qi [lindex $xi $mirror]
            set edge [expr {($k == 0 || $k == $half) ? 0.5 : 1.0}]
            lappend one [expr {$edge * $scale * (($pr + $qr) ** 2 + ($pi - $qi) ** 2) / 4.0}]
            lappend two [expr {$edge * $scale * (($pi + $qi) ** 2 + ($pr - $qr) ** 2) / 4.0}]
        }
        lappend per_segment $one
        if {$s + 1 < $count} {
            lappend per_segment $two
        }
    }

    set density [lrepeat [expr {$half + 1}] 0.0]
    foreach one $per_segment {
        set k 0
        foreach value $one {
            lset density $k [expr {[lindex $density $k] + $value}]
            incr k
        }
    }
    set density [lmap value $density {expr {$value / $count}}]
    return [dict create df [expr {double($rate) / $length}] segments $count \
        density $density per_segment $per_segment]
}

proc welch::windowed {segment window} {
    set sum 0.0
    foreach x $segment {
        set sum [expr {$sum + $x}]
    }
    set mean [expr {$sum / [llength $segment]}]
    return [lmap x $segment w $window {expr {($x - $mean) * $w}}]
}

# Mean density over the bins whose centres fall in [low, high), and its
# standard error from the scatter of the segments' own band means.
# Neighbouring segments overlap by half, so the error is a little low.
proc welch::band {result low high} {
    set df [dict get $result df]
    set first [expr {int(ceil($low / $df))}]
    set last  [expr {int(ceil($high / $df)) - 1}]
    if {$first < 1} {
        set first 1
    }
    if {$last < $first} {
        error "no bin between $low and $high Hz at $df Hz a bin"
    }
    set means {}
    foreach one [dict get $result per_segment] {
        set sum 0.0
        foreach value [lrange $one $first $last] {
            set sum [expr {$sum + $value}]
        }
        lappend means [expr {$sum / ($last - $first + 1)}]
    }
    set n [llength $means]
    set mean [expr {[tcl::mathop::+ {*}$means] / $n}]
    set spread 0.0
    foreach value $means {
        set spread [expr {$spread + ($value - $mean) ** 2}]
    }
    set error [expr {sqrt($spread / ($n - 1) / $n)}]
    return [list $mean $error [expr {$last - $first + 1}]]
}

# ------------------------------------------------------------------------------
# Self-test
# ------------------------------------------------------------------------------
# A sine of known power and white noise of known density, each through the
# periodogram, before any record is trusted.

proc welch::self_test {} {
    set rate 1024.0
    set n 16384
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        lappend samples [expr {sqrt(2.0) * sin(2.0 * acos(-1.0) * 100.0 * $i / $rate)}]
    }
    set result [periodogram $samples $rate 1024]
    set power 0.0
    set k 0
    foreach value [dict get $result density] {
        if {$k >= 95 && $k <= 105} {
            set power [expr {$power + $value * [dict get $result df]}]
        }
        incr k
    }
    if {abs($power - 1.0) > 0.01} {
        error "periodogram self-test: sine of power 1 reads $power"
    }

    expr {srand(7)}
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        set u [expr {rand()}]
        set v [expr {rand()}]
        lappend samples [expr {sqrt(-2.0 * log(1.0 - $u)) * cos(2.0 * acos(-1.0) * $v)}]
    }
    set result [periodogram $samples $rate 256]
    lassign [band $result 50.0 450.0] mean
    set expected [expr {2.0 / $rate}]
    if {abs($mean / $expected - 1.0) > 0.05} {
        error "periodogram self-test: white density $expected reads $mean"
    }
}
