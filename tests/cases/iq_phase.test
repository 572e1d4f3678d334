# I/Q phase error with known answers
package require tcltest
namespace import ::tcltest::*

# Tables go to a scratch folder of our own, emptied at the end
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] iq_phase_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set script [file join [file dirname [info script]] .. .. scripts iq_phase.tcl]
source $script

# Differential I and Q at 450 MHz, Q lagging I by lag degrees. offset shifts
# both outputs off zero to skew their duty cycle.
proc lo {path lag {length 30e-9} {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set frequency 450e6
    set channel [open $path w]
    puts $channel "time lo_i lo_q"
    for {set step 0} {$step * 2e-12 <= $length} {incr step} {
        set t [expr {$step * 2e-12}]
        set i [expr {1.8 * sin(2 * $pi * $frequency * $t) + $offset}]
        set q [expr {1.8 * sin(2 * $pi * $frequency * $t - $lag * $pi / 180.0) + $offset}]
        puts $channel [format "%.6e %.6f %.6f" $t $i $q]
    }
    close $channel
}

# error_deg printed by the post script run as the bench runs it
proc phase {path} {
    set directory [file join [temporaryDirectory] iq_run]
    file delete -force $directory
    file mkdir $directory
    if {$path ne ""} {
        file copy $path [file join $directory iq_wave.txt]
    }
    set ::env(SIGNOFF_DIR) $directory
    set output [exec [info nameofexecutable] $::script]
    if {![regexp -line {^error_deg = (\S+)$} $output -> value]} {
        error "no error_deg in: $output"
    }
    return $value
}

test late-q {Q 93 degrees after I reads +3} -setup {
    lo [file join [temporaryDirectory] late.txt] 93.0
} -body {
    phase [file join [temporaryDirectory] late.txt]
} -result 3.000

test early-q {Q 87 degrees after I reads -3} -setup {
    lo [file join [temporaryDirectory] early.txt] 87.0
} -body {
    phase [file join [temporaryDirectory] early.txt]
} -result -3.000

test half-spacing {Q only 45 degrees after I reads -45, not half or twice} -setup {
    lo [file join [temporaryDirectory] half.txt] 45.0
} -body {
    phase [file join [temporaryDirectory] half.txt]
} -result -45.000

test swapped-q {Q with its wires swapped reads 180} -setup {
    lo [file join [temporaryDirectory] swapped.txt] 270.0
} -body {
    expr {abs([phase [file join [temporaryDirectory] swapped.txt]])}
} -result 180.0

test skewed-duty {a duty-cycle skew common to I and Q cancels over both edges} -setup {
    lo [file join [temporaryDirectory] skewed.txt] 92.0 30e-9 0.4
} -body {
    phase [file join [temporaryDirectory] skewed.txt]
} -result 2.000

test too-short {a run with too few cycles fails} -setup {
    lo [file join [temporaryDirectory] short.txt] 90.0 8e-9
} -body {
    phase [file join [temporaryDirectory] short.txt]
} -returnCodes error -match glob -result {*whole rise cycles*}

test missing-wave {no waveform written is an error} -body {
    phase ""
} -returnCodes error -match glob -result {*no waveform file*}

test nan-in-wave {a nan sample is an error} -setup {
    set path [file join [temporaryDirectory] nan.txt]
    lo $path 90.0
    set channel [open $path a]
    puts $channel "3.1e-08 nan 0.1"
    close $channel
} -body {
    phase $path
} -returnCodes error -match glob -result {*non-numeric field*}

foreach path [glob -nocomplain -directory $scratch *] {
    file delete -force $path
}
cleanupTests
file delete -force $scratch
