# Start-up times with known answers
package require tcltest
namespace import ::tcltest::*

# Tables go to a scratch folder of our own, emptied at the end
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] startup_times_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set script [file join [file dirname [info script]] .. .. scripts startup_times.tcl]
source $script

# One run's table. The supply ramps to 1.8 V by ramp seconds (0 holds it), the
# output toggles rail to rail with the given period from start on, and the
# bias current settles exponentially with time constant tau.
proc run {path length ramp start period tau} {
    set channel [open $path w]
    puts $channel "time v(vdd) v(i_p) i(vprobe)"
    set step [expr {$period / 20.0}]
    for {set index 0} {$index * $step <= $length} {incr index} {
        set t [expr {$index * $step}]
        set supply [expr {$ramp > 0 ? 1.8 * min(1.0, $t / $ramp) : 1.8}]
        set output 0.0
        if {$t >= $start} {
            set phase [expr {fmod($t - $start, $period) / $period}]
            set output [expr {$phase < 0.5 ? $supply : 0.0}]
        }
        set current [expr {-10e-6 * (1.0 - exp(-$t / $tau))}]
        puts $channel [format "%.6e %.6f %.6f %.6e" $t $supply $output $current]
    }
    close $channel
}

# A complete set of runs in a fresh folder; slow names the run that starts last
proc runs {slow} {
    set directory [file join [temporaryDirectory] startup_run]
    file delete -force $directory
    file mkdir $directory
    set start [expr {$slow eq "ramp" ? 900.1e-9 : 800.1e-9}]
    run [file join $directory startup_ramp.txt] 1.1e-6 1e-6 $start 4e-9 100e-9
    foreach release {0_0 0_1 0.5_0 0.5_1} {
        set start [expr {$release eq $slow ? 40e-9 : 5e-9}]
        run [file join $directory startup_release_$release.txt] 100e-9 0 $start 4e-9 1e-9
    }
    return $directory
}

proc figures {directory} {
    set ::env(SIGNOFF_DIR) $directory
    set output [exec [info nameofexecutable] $::script]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

test bias-settling {an exponential settles into 10% after 2.303 time constants} -body {
    dict get [figures [runs ramp]] bias_ns
} -result 230.2

test ramp-slowest {the ramp run starting last sets vco_ns: ten cycles from 900 ns} -body {
    dict get [figures [runs ramp]] vco_ns
} -result 936.2

test release-slowest {a release run starting last sets vco_ns} -setup {
    set directory [runs 0.5_1]
    run [file join $directory startup_release_0.5_1.txt] 1.1e-6 0 950.1e-9 4e-9 1e-9
} -body {
    dict get [figures $directory] vco_ns
} -result 986.2

test too-few-cycles {a release run that stops after nine cycles fails} -setup {
    set directory [runs ramp]
    run [file join $directory startup_release_0_1.txt] 100e-9 0 65e-9 4e-9 1e-9
} -body {
    figures $directory
} -returnCodes error -match glob -result {*only 9 full-swing cycles in startup_release_0_1.txt*}

test dead-bias {a bias current that never comes up fails} -setup {
    set directory [runs ramp]
    run [file join $directory startup_ramp.txt] 1.1e-6 1e-6 900e-9 4e-9 1e3
} -body {
    figures $directory
} -returnCodes error -match glob -result {*never came up*}

test missing-release {a missing release run fails} -setup {
    set directory [runs ramp]
    file delete [file join $directory startup_release_0.5_0.txt]
} -body {
    figures $directory
} -returnCodes error -match glob -result {*no waveform file*}

test nan-in-run {a nan sample fails} -setup {
    set directory [runs ramp]
    set channel [open [file join $directory startup_release_0_0.txt] a]
    puts $channel "1.01e-07 1.8 nan -1e-05"
    close $channel
} -body {
    figures $directory
} -returnCodes error -match glob -result {*non-numeric field*}

foreach path [glob -nocomplain -directory $scratch *] {
    file delete -force $path
}
cleanupTests
file delete -force $scratch
