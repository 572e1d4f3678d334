# Phase margin and tracking error of the dum buffer from the buffer bench

source [file join [file dirname [info script]] wave.tcl]

namespace eval buffer {
    variable levels {0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10}
    variable pi [expr {acos(-1.0)}]
}

# Loop gain of a unity follower from its closed-loop gain T = v(dum)/v(out).
# Returns magnitudes and phases in degrees, the phase unwrapped from the
# lowest frequency on.
proc buffer::loopGain {reals imaginaries} {
    variable pi
    if {[llength $reals] != [llength $imaginaries]} {
        error "buffer: real and imaginary parts differ in length"
    }
    set magnitudes {}
    set phases {}
    set previous {}
    set turns 0.0
    foreach a $reals b $imaginaries {
        set denominator [expr {(1.0 - $a) ** 2 + $b ** 2}]
        if {$denominator == 0.0} {
            error "buffer: T = 1 exactly, the loop gain is unbounded"
        }
        # L = T / (1 - T)
        set re [expr {($a * (1.0 - $a) - $b * $b) / $denominator}]
        set im [expr {$b / $denominator}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase + $turns - $previous > 180.0} {
                set turns [expr {$turns - 360.0}]
            }
            while {$phase + $turns - $previous < -180.0} {
                set turns [expr {$turns + 360.0}]
            }
        }
        set phase [expr {$phase + $turns}]
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend phases $phase
        set previous $phase
    }
    return [list $magnitudes $phases]
}

# Phase margin at every frequency where |L| falls through 1, as
# {frequency margin} pairs
proc buffer::crossovers {frequencies reals imaginaries} {
    if {[llength $frequencies] != [llength $reals]} {
        error "buffer: frequency and gain columns differ in length"
    }
    lassign [buffer::loopGain $reals $imaginaries] magnitudes phases
    if {abs([lindex $phases 0]) > 90.0} {
        error "buffer: loop gain is not positive at the lowest frequency (phase [lindex $phases 0] deg)"
    }

    # Interpolate in log frequency and log magnitude
    set logFrequencies {}
    set logMagnitudes {}
    foreach f $frequencies m $magnitudes {
        if {$f <= 0.0 || $m <= 0.0} {
            error "buffer: frequency or gain magnitude is not positive"
        }
        lappend logFrequencies [expr {log10($f)}]
        lappend logMagnitudes [expr {log10($m)}]
    }
    set crossings [wave::crossings $logFrequencies $logMagnitudes 0.0 fall]
    if {[llength $crossings] == 0} {
        error "buffer: |L| never falls through 1 in the sweep"
    }

    set result {}
    foreach crossing $crossings {
        set phase [buffer::interpolate $logFrequencies $phases $crossing]
        if {$phase > 0.0} {
            error "buffer: loop gain leads at its crossover, so T looks conjugated"
        }
        lappend result [list [expr {10.0 ** $crossing}] [expr {180.0 + $phase}]]
    }
    return $result
}

# Least phase margin of one sweep, with the frequency where it occurs
proc buffer::phaseMargin {frequencies reals imaginaries} {
    set worst {}
    foreach pair [buffer::crossovers $frequencies $reals $imaginaries] {
        if {$worst eq "" || [lindex $pair 1] < [lindex $worst 1]} {
            set worst $pair
        }
    }
    return $worst
}

proc buffer::interpolate {xs ys at} {
    set previousX [lindex $xs 0]
    set previousY [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        if {$at >= $previousX && $at <= $x} {
            if {$x == $previousX} {
                return $y
            }
            return [expr {$previousY + ($y - $previousY) * ($at - $previousX) / ($x - $previousX)}]
        }
        set previousX $x
        set previousY $y
    }
    error "buffer: $at lies outside the sweep"
}

# Worst phase margin over the control levels, one table per level. Returns
# the worst and a flat list of level, margin and crossover frequency.
proc buffer::worstPhaseMargin {directory} {
    variable levels
    set worst {}
    set report {}
    foreach level $levels {
        set columns [wave::load [file join $directory buffer_ac_$level.txt]]
        lassign [buffer::phaseMargin [wave::column $columns frequency] \
                     [wave::column $columns follow_re] [wave::column $columns follow_im]] frequency margin
        lappend report $level $margin $frequency
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    return [list $worst $report]
}

# Worst abs(v(dum) - v(out)) over the forced-current sweeps, in mV
proc buffer::worstTracking {paths} {
    set worst {}
    foreach path $paths {
        set columns [wave::load $path]
        set out [wave::column $columns v(out)]
        set dum [wave::column $columns v(dum)]
        foreach error [wave::difference $dum $out] {
            set error [expr {abs($error) * 1000.0}]
            if {$worst eq "" || $error > $worst} {
                set worst $error
            }
        }
    }
    return $worst
}

proc buffer::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "buffer: SIGNOFF_DIR is not set"
    }
    set directory $::env(SIGNOFF_DIR)

    lassign [buffer::worstPhaseMargin $directory] margin report
    foreach {level value frequency} $report {
        puts [format "at %s V the phase margin is %.2f deg, crossover %.1f MHz" $level $value [expr {$frequency / 1e6}]]
    }
    set track [buffer::worstTracking [list \
        [file join $directory buffer_sink.txt] [file join $directory buffer_source.txt]]]

    puts [format "pm_deg = %.2f" $margin]
    puts [format "track_mv = %.2f" $track]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    buffer::main
}
