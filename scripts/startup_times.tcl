# Bias settling and VCO start-up times from the startup bench

source [file join [file dirname [info script]] wave.tcl]

namespace eval startup {
    variable cycles 10
    variable band 0.1
    variable releases {0_0 0_1 0.5_0 0.5_1}
}

# Time after which the current stays within band of its value at the end
proc startup::settling {times current} {
    variable band
    set magnitudes {}
    foreach value $current {
        lappend magnitudes [expr {abs($value)}]
    }
    set final [lindex $magnitudes end]
    if {$final < 1e-7} {
        error "startup: the bias current ends at [format %.3g $final] A, so it never came up"
    }
    set last -1
    set index 0
    foreach value $magnitudes {
        if {abs($value - $final) > $band * $final} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return [lindex $times 0]
    }
    if {$last == [llength $times] - 1} {
        error "startup: the bias current is still outside the band at the end"
    }

    # interpolate onto the band edge between the last sample outside and the next
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set v0 [lindex $magnitudes $last]
    set v1 [lindex $magnitudes $last+1]
    set edge [expr {$v0 > $final ? $final * (1 + $band) : $final * (1 - $band)}]
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($edge - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
}

# Time of the last of the first full-swing cycles of an output. A cycle counts
# when the output rises through 80% of the final supply after it was below 20%.
proc startup::swing {times output supply} {
    variable cycles
    set final [lindex $supply end]
    set low [expr {0.2 * $final}]
    set high [expr {0.8 * $final}]
    set armed 0
    set count 0
    set previousTime {}
    foreach time $times value $output {
        if {$value < $low} {
            set armed 1
        } elseif {$armed && $value >= $high} {
            incr count
            set armed 0
            if {$count == $cycles} {
                if {$previousTime eq ""} {
                    return $time
                }
                set fraction [expr {($high - $previousValue) / ($value - $previousValue)}]
                return [expr {$previousTime + $fraction * ($time - $previousTime)}]
            }
        }
        set previousTime $time
        set previousValue $value
    }
    error "startup: only $count full-swing cycles"
}

# Swing time of one run's file, naming the run when it fails
proc startup::runSwing {path} {
    set columns [wave::load $path]
    if {[catch {
        startup::swing [wave::column $columns time] [wave::column $columns v(i_p)] [wave::column $columns v(vdd)]
    } result]} {
        error "$result in [file tail $path]"
    }
    return $result
}

proc startup::main {} {
    variable releases
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "startup: SIGNOFF_DIR is not set"
    }
    set directory $::env(SIGNOFF_DIR)

    set ramp [wave::load [file join $directory startup_ramp.txt]]
    set bias [startup::settling [wave::column $ramp time] [wave::column $ramp i(vprobe)]]

    set worst [startup::runSwing [file join $directory startup_ramp.txt]]
    set worstRun ramp
    foreach release $releases {
        set time [startup::runSwing [file join $directory startup_release_$release.txt]]
        if {$time > $worst} {
            set worst $time
            set worstRun "release $release"
        }
    }

    puts [format "bias_ns = %.1f" [expr {1e9 * $bias}]]
    puts [format "vco_ns = %.1f" [expr {1e9 * $worst}]]
    puts "slowest VCO start: $worstRun"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    startup::main
}
