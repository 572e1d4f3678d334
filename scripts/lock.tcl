# Lock detection for the whole-loop bench
#
# A reference cycle is the window from half a period before one rising edge
# of the reference to half a period after it, so that a PFD pulse that starts
# just ahead of the edge stays in its own cycle. Cycle 1 is the first rising
# edge after release.

source [file join [file dirname [info script]] wave.tcl]

namespace eval lock {
    variable runLength 10
    variable pulseLimit 1e-9
    variable frequencyTolerance 1e-3
    variable railMargin 0.1
    variable releaseTolerance 0.01
}

# Pulses of a logic signal as {start width} pairs
proc lock::pulses {times values level} {
    set rises [wave::crossings $times $values $level rise]
    set falls [wave::crossings $times $values $level fall]
    set result {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend result [list $rise [expr {$fall - $rise}]]
                break
            }
        }
    }
    return $result
}

proc lock::inside {pulses from to} {
    set result {}
    foreach pulse $pulses {
        lassign $pulse start width
        if {$start >= $from && $start < $to} {
            lappend result $width
        }
    }
    return $result
}

# Mean frequency from the first to the last rising crossing in a window
proc lock::frequency {crossings from to} {
    set inside {}
    foreach time $crossings {
        if {$time >= $from && $time < $to} {
            lappend inside $time
        }
    }
    if {[llength $inside] < 2} {
        return 0.0
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# Value of a sampled signal at one time, linearly interpolated
proc lock::sample {times values at} {
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    if {$at < $previousTime || $at > [lindex $times end]} {
        error "lock: time $at lies outside the waveform"
    }
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previousTime} {
                return $value
            }
            return [expr {$previousValue + ($value - $previousValue) * ($at - $previousTime) / ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
}

# Peak-to-peak and time average over a window
proc lock::span {times values from to} {
    set low Inf
    set high -Inf
    set area 0.0
    set previousTime {}
    set firstTime {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            if {$firstTime eq {}} {
                set firstTime $time
            }
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
            if {$previousTime ne {}} {
                set area [expr {$area + 0.5 * ($value + $previousValue) * ($time - $previousTime)}]
            }
            set previousTime $time
            set previousValue $value
        }
    }
    if {$previousTime eq {} || $previousTime == $firstTime} {
        error "lock: fewer than two samples between $from and $to"
    }
    return [list [expr {$high - $low}] [expr {$area / ($previousTime - $firstTime)}] $low $high]
}

# Judge one loop run. columns holds time, ref, up, dn, vctrl, lo (the
# differential LO) and isupply. Returns a dict with locked, cycles, and, once
# locked, ripple_mv, pulse_ps, power_mw and frequency.
proc lock::judge {columns n vdd release {fref 10e6}} {
    variable runLength
    variable pulseLimit
    variable frequencyTolerance
    variable railMargin
    variable releaseTolerance

    foreach name {time ref up dn vctrl lo isupply} {
        set $name [wave::column $columns $name]
    }
    if {$n < 32 || $n > 63} {
        error "lock: N of $n is outside the divider's 32 to 63"
    }

    set result [dict create locked 0 cycles {}]
    set releaseLevel [lock::sample $time $vctrl $release]
    dict set result vctrl_release $releaseLevel

    set level [expr {$vdd / 2.0}]
    set period [expr {1.0 / $fref}]
    set edges {}
    foreach edge [wave::crossings $time $ref $level rise] {
        if {$edge > $release} {
            lappend edges $edge
        }
    }
    set upPulses [lock::pulses $time $up $level]
    set dnPulses [lock::pulses $time $dn $level]
    set loEdges [wave::crossings $time $lo 0.0 rise]
    set target [expr {$n * $fref}]

    set good {}
    foreach edge $edges {
        set from [expr {$edge - $period / 2}]
        set to [expr {$edge + $period / 2}]
        set ups [lock::inside $upPulses $from $to]
        set dns [lock::inside $dnPulses $from $to]
        set clean [expr {[llength $ups] == 1 && [llength $dns] == 1
            && [lindex $ups 0] < $pulseLimit && [lindex $dns 0] < $pulseLimit}]
        lappend good $clean
    }

    set last [expr {[llength $edges] - $runLength - 1}]
    for {set first 0} {$first <= $last} {incr first} {
        if {"0" in [lrange $good $first [expr {$first + $runLength - 1}]]} {
            continue
        }
        set from [lindex $edges $first]
        set to [lindex $edges [expr {$first + $runLength}]]
        set frequency [lock::frequency $loEdges $from $to]
        if {abs($frequency / $target - 1.0) > $frequencyTolerance} {
            continue
        }
        lassign [lock::span $time $vctrl $from $to] ripple mean low high
        if {$low < $railMargin || $high > $vdd - $railMargin} {
            continue
        }
        set widths {}
        for {set cycle $first} {$cycle < $first + $runLength} {incr cycle} {
            set edge [lindex $edges $cycle]
            set ups [lock::inside $upPulses [expr {$edge - $period / 2}] [expr {$edge + $period / 2}]]
            set dns [lock::inside $dnPulses [expr {$edge - $period / 2}] [expr {$edge + $period / 2}]]
            lappend widths [expr {min([lindex $ups 0], [lindex $dns 0])}]
        }
        set supply [lindex [lock::span $time $isupply $from $to] 1]
        dict set result locked 1
        dict set result cycles [expr {$first + 1}]
        dict set result ripple_mv [expr {$ripple * 1e3}]
        dict set result pulse_ps [expr {[tcl::mathop::+ {*}$widths] / [llength $widths] * 1e12}]
        dict set result power_mw [expr {abs($supply) * $vdd * 1e3}]
        dict set result frequency $frequency
        dict set result window [list $from $to]
        break
    }
    dict set result reference_cycles [llength $edges]
    return $result
}

# Flag for the bench's own stopping rule: an ASCII raw file with one vector,
# locked, which the deck loads to decide whether to run on. The waveform may
# be the tail of the run since its last check. Its first reference cycle can
# be cut short, so only cycles that start after its first sample count.
proc lock::flag {arguments {fref 10e6}} {
    if {[llength $arguments] != 5} {
        error "usage: lock.tcl check waveform n vdd release flagfile"
    }
    lassign $arguments path n vdd release flagFile
    if {![string is double -strict $release]} {
        error "lock: '$release' is not a number"
    }
    set columns [wave::load $path]
    set start [lindex [wave::column $columns time] 0]
    set from [expr {max($release, $start + 0.5 / $fref)}]
    set result [lock::judge $columns $n $vdd $from $fref]
    set channel [open $flagFile w]
    puts $channel "Title: lock check"
    puts $channel "Date: none"
    puts $channel "Plotname: lockcheck"
    puts $channel "Flags: real"
    puts $channel "No. Variables: 1"
    puts $channel "No. Points: 1"
    puts $channel "Variables:"
    puts $channel "\t0\tlocked\tnotype"
    puts $channel "Values:"
    puts $channel " 0\t[dict get $result locked]"
    puts $channel ""
    close $channel
    return 0
}

# Bench entry: tclsh scripts/lock.tcl WAVEFORM N VDD RELEASE ?START?
# ?CHECKED_AT? prints the figures, after checking that vctrl is START (0.8 V
# unless given) within 10 mV at CHECKED_AT (release unless given);
# tclsh scripts/lock.tcl check WAVEFORM N VDD RELEASE FLAGFILE writes the
# stopping flag
proc lock::main {arguments} {
    variable releaseTolerance
    if {[lindex $arguments 0] eq "check"} {
        return [lock::flag [lrange $arguments 1 end]]
    }
    if {[llength $arguments] ni {4 5 6}} {
        error "usage: lock.tcl waveform n vdd release ?start? ?checked_at?"
    }
    lassign $arguments path n vdd release start checkedAt
    if {$start eq ""} {
        set start 0.8
    }
    if {$checkedAt eq ""} {
        set checkedAt $release
    }
    foreach value [list $n $vdd $release $start $checkedAt] {
        if {![string is double -strict $value]} {
            error "lock: '$value' is not a number"
        }
    }
    set columns [wave::load $path]
    set result [lock::judge $columns $n $vdd $release]
    set level [dict get $result vctrl_release]
    puts [format "vctrl at release %.4f V" $level]
    # The start level is checked at release, or at an earlier time when the
    # run starts from power-up and the preset moves vctrl during reset
    set startLevel [lock::sample [wave::column $columns time] [wave::column $columns vctrl] $checkedAt]
    if {abs($startLevel - $start) > $releaseTolerance} {
        error [format "lock: vctrl at %g s is %.4f V, not %s V within 10 mV" $checkedAt $startLevel $start]
    }
    if {![dict get $result locked]} {
        puts "no lock within [dict get $result reference_cycles] reference cycles"
        return 1
    }
    puts [format "lock_cycles = %d" [dict get $result cycles]]
    puts [format "ripple_mv = %.4f" [dict get $result ripple_mv]]
    puts [format "pulse_ps = %.1f" [dict get $result pulse_ps]]
    puts [format "power_mw = %.4f" [dict get $result power_mw]]
    puts [format "lo frequency over the ten cycles %.6f MHz" [expr {[dict get $result frequency] / 1e6}]]
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "lock.tcl"} {
    if {[catch {lock::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
