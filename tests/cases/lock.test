# Lock detector cases: synthetic loop waveforms with known answers
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. .. scripts lock.tcl]

# One synthetic run on a 0.1 ns grid. Options:
#   -n          VCO frequency in units of 10 MHz
#   -upwidth    up pulse width, a number or a command prefix taking the cycle
#   -dnwidth    likewise for dn
#   -vctrl      control level (V), -ripple its peak-to-peak (V)
#   -from       control level at time 0, ramped to -vctrl by release
#   -cycles     reference cycles after release
proc synthetic {path args} {
    set options [dict merge {-n 45 -upwidth 300e-12 -dnwidth 300e-12 -vctrl 0.8
        -ripple 0.002 -cycles 24 -vdd 1.8 -isupply 3e-3 -skew 0 -from {}} $args]
    dict for {key value} $options {
        set [string trimleft $key -] $value
    }
    if {$from eq ""} {
        set from $vctrl
    }
    set step 0.1e-9
    set release 100e-9
    set period 100e-9
    set stop [expr {$release + ($cycles + 0.5) * $period}]
    set channel [open $path w]
    puts $channel "time ref up dn vctrl lo isupply"
    set samples [expr {int($stop / $step)}]
    for {set index 0} {$index <= $samples} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {fmod($time - 50e-9, $period)}]
        if {$phase < 0} {set phase [expr {$phase + $period}]}
        set cycle [expr {int(floor(($time - 50e-9) / $period)) - 0}]
        set ref [expr {$phase < 50e-9 ? $vdd : 0.0}]
        set up 0.0
        set dn 0.0
        set upw [expr {[string is double -strict $upwidth] ? $upwidth : [{*}$upwidth $cycle]}]
        set dnw [expr {[string is double -strict $dnwidth] ? $dnwidth : [{*}$dnwidth $cycle]}]
        set up [edge $phase 1e-9 $upw $vdd]
        set dn [edge $phase [expr {1e-9 + $skew}] $dnw $vdd]
        set level [expr {$from + ($vctrl - $from) * min(1.0, $time / $release)}]
        set control [expr {$level + 0.5 * $ripple * sin(2 * 3.141592653589793 * $time / $period)}]
        set lo [expr {sin(2 * 3.141592653589793 * $n * 10e6 * $time)}]
        puts $channel "$time $ref $up $dn $control $lo [expr {-$isupply}]"
    }
    close $channel
}

# A pulse with 0.2 ns linear edges, so that its mid-level crossings fall
# exactly at start and start + width on a 0.1 ns grid
proc edge {phase start width vdd} {
    if {$width <= 0} {
        return 0.0
    }
    set rise [expr {min(1.0, max(0.0, ($phase - $start) / 0.2e-9 + 0.5))}]
    set fall [expr {min(1.0, max(0.0, ($start + $width - $phase) / 0.2e-9 + 0.5))}]
    return [expr {$vdd * min($rise, $fall)}]
}

proc judged {args} {
    set path [file join [temporaryDirectory] lock_case.txt]
    set n [expr {[dict exists $args -n] ? [dict get $args -n] : 45}]
    if {[dict exists $args -judge_n]} {
        set n [dict get $args -judge_n]
        dict unset args -judge_n
    }
    synthetic $path {*}$args
    set result [lock::judge [wave::load $path] $n 1.8 100e-9]
    file delete $path
    return $result
}

# Reference edges fall at 150 ns, 250 ns, ... so cycle k is the edge at 50 + 100 k ns.
proc wideUntil {last width cycle} {
    expr {$cycle <= $last ? 2e-9 : $width}
}

test clean-lock {a clean run locks at its first cycle} -body {
    dict get [judged] cycles
} -result 1

test lock-after-wide-pulses {wide pulses through cycle 7 move lock to cycle 8} -body {
    dict get [judged -upwidth {wideUntil 7 300e-12}] cycles
} -result 8

test ripple-known {ripple of 2 mV peak to peak reads 2 mV} -body {
    format %.2f [dict get [judged -ripple 0.002] ripple_mv]
} -result 2.00

test ripple-double {a ripple of 4 mV reads 4 mV} -body {
    format %.2f [dict get [judged -ripple 0.004] ripple_mv]
} -result 4.00

test pulse-width-shorter {pulse_ps is the shorter of up and dn, in either order} -body {
    list [format %.0f [dict get [judged -upwidth 500e-12 -dnwidth 300e-12] pulse_ps]] \
         [format %.0f [dict get [judged -upwidth 300e-12 -dnwidth 500e-12] pulse_ps]]
} -result {300 300}

test power-known {3 mA at 1.8 V reads 5.4 mW} -body {
    format %.3f [dict get [judged -isupply 3e-3] power_mw]
} -result 5.400

test frequency-known {the LO frequency over the window is n x 10 MHz} -body {
    format %.3f [expr {[dict get [judged -n 40] frequency] / 1e6}]
} -result 400.000

test wrong-n {a loop locked to 41 fails a lock judged at N = 40} -body {
    dict get [judged -n 41 -judge_n 40] locked
} -result 0

test silent-pfd {no pulses, no lock} -body {
    dict get [judged -upwidth 0 -dnwidth 0] locked
} -result 0

test silent-dn {up pulses alone are no lock} -body {
    dict get [judged -dnwidth 0] locked
} -result 0

test wide-pulse {pulses of 1.2 ns are no lock} -body {
    dict get [judged -upwidth 1.2e-9] locked
} -result 0

test rail-high {vctrl pinned at the upper rail is no lock} -body {
    dict get [judged -vctrl 1.79 -ripple 0] locked
} -result 0

test rail-low {vctrl pinned at the lower rail is no lock} -body {
    dict get [judged -vctrl 0.0 -ripple 0] locked
} -result 0

test too-short {a run shorter than ten cycles is no lock} -body {
    dict get [judged -cycles 8] locked
} -result 0

test release-level {vctrl at release is read} -body {
    format %.3f [dict get [judged -vctrl 0.8 -ripple 0] vctrl_release]
} -result 0.800

test missing-waveform {a missing waveform is an error} -body {
    lock::judge [wave::load [file join [temporaryDirectory] none.txt]] 45 1.8 100e-9
} -returnCodes error -match glob -result {*no waveform file*}

test missing-column {a waveform without the dn column is an error} -setup {
    set path [file join [temporaryDirectory] short.txt]
    set channel [open $path w]
    puts $channel "time ref up vctrl lo isupply"
    puts $channel "0 0 0 0.8 0 0"
    puts $channel "1e-9 0 0 0.8 0 0"
    close $channel
} -body {
    lock::judge [wave::load $path] 45 1.8 0
} -returnCodes error -match glob -result {*no column 'dn'*}

test garbled-row {a garbled row is an error} -setup {
    set path [file join [temporaryDirectory] garbled.txt]
    set channel [open $path w]
    puts $channel "time ref up dn vctrl lo isupply"
    puts $channel "0 0 0 0 0.8 0 0"
    puts $channel "1e-9 0 nan? 0 0.8 0 0"
    puts $channel "2e-9 0 0 0 0.8 0 0"
    close $channel
} -body {
    wave::load $path
} -returnCodes error -match glob -result {*non-numeric*}

test main-no-lock-exit {the bench entry returns 1 with no lock} -setup {
    set path [file join [temporaryDirectory] nolock.txt]
    synthetic $path -upwidth 0 -dnwidth 0
} -body {
    lock::main [list $path 45 1.8 100e-9]
} -result 1 -output "vctrl at release 0.8000 V\nno lock within 24 reference cycles\n"

test main-bad-start {vctrl away from 0.8 V at release is an error} -setup {
    set path [file join [temporaryDirectory] badstart.txt]
    synthetic $path -vctrl 0.85 -ripple 0
} -body {
    lock::main [list $path 45 1.8 100e-9]
} -returnCodes error -match glob -output * -result {*not 0.8 V*}

test main-start-zero {a run released from 0 V passes the start check when 0 V is asked for} -setup {
    set path [file join [temporaryDirectory] zerostart.txt]
    synthetic $path -vctrl 0.0 -ripple 0 -upwidth 0 -dnwidth 0
} -body {
    lock::main [list $path 45 1.8 100e-9 0]
} -result 1 -output "vctrl at release 0.0000 V\nno lock within 24 reference cycles\n"

test main-start-zero-wrong {a run released from 0.8 V fails a start check at 0 V} -setup {
    set path [file join [temporaryDirectory] zerowrong.txt]
    synthetic $path -vctrl 0.8 -ripple 0
} -body {
    lock::main [list $path 45 1.8 100e-9 0]
} -returnCodes error -match glob -output * -result {*not 0 V*}

test main-start-garbled {a start level that is no number is an error} -setup {
    set path [file join [temporaryDirectory] garbledstart.txt]
    synthetic $path -ripple 0
} -body {
    lock::main [list $path 45 1.8 100e-9 zero]
} -returnCodes error -match glob -result {*not a number*}

test main-powerup {a run preset from 0 V passes a start check at time 0} -setup {
    set path [file join [temporaryDirectory] powerup.txt]
    synthetic $path -from 0.0 -vctrl 0.8 -ripple 0
} -body {
    lock::main [list $path 45 1.8 100e-9 0 0]
} -result 0 -match glob -output "vctrl at release 0.8000 V\nlock_cycles = 1\n*"

test main-powerup-at-release {the same run fails a start check at 0 V taken at release} -setup {
    set path [file join [temporaryDirectory] powerup_release.txt]
    synthetic $path -from 0.0 -vctrl 0.8 -ripple 0
} -body {
    lock::main [list $path 45 1.8 100e-9 0]
} -returnCodes error -match glob -output * -result {*at 1e-07 s is 0.8000 V, not 0 V*}

test main-powerup-not-empty {a run that starts at 0.3 V fails a start check at time 0} -setup {
    set path [file join [temporaryDirectory] powerup_wrong.txt]
    synthetic $path -from 0.3 -vctrl 0.8 -ripple 0
} -body {
    lock::main [list $path 45 1.8 100e-9 0 0]
} -returnCodes error -match glob -output * -result {*at 0 s is 0.3000 V, not 0 V*}

test main-checked-at-garbled {a check time that is no number is an error} -setup {
    set path [file join [temporaryDirectory] garbledtime.txt]
    synthetic $path -ripple 0
} -body {
    lock::main [list $path 45 1.8 100e-9 0.8 start]
} -returnCodes error -match glob -result {*not a number*}

test flag-locked {the stopping flag reads 1 once ten locked cycles are in} -setup {
    set path [file join [temporaryDirectory] flag_locked.txt]
    set flag [file join [temporaryDirectory] flag_locked.raw]
    synthetic $path -cycles 12
} -body {
    lock::main [list check $path 45 1.8 100e-9 $flag]
    set channel [open $flag r]
    set text [read $channel]
    close $channel
    regexp -line {^ 0\t(\S+)$} $text -> value
    set value
} -cleanup {
    file delete $path $flag
} -result 1

test flag-not-yet {the stopping flag reads 0 with only nine cycles in} -setup {
    set path [file join [temporaryDirectory] flag_short.txt]
    set flag [file join [temporaryDirectory] flag_short.raw]
    synthetic $path -cycles 9
} -body {
    lock::main [list check $path 45 1.8 100e-9 $flag]
    set channel [open $flag r]
    set text [read $channel]
    close $channel
    regexp -line {^ 0\t(\S+)$} $text -> value
    set value
} -cleanup {
    file delete $path $flag
} -result 0

test flag-missing-waveform {no flag is written for a missing waveform} -body {
    set flag [file join [temporaryDirectory] flag_none.raw]
    catch {lock::main [list check [file join [temporaryDirectory] none.txt] 45 1.8 100e-9 $flag]} message
    list [file exists $flag] [string match *no\ waveform* $message]
} -result {0 1}

# Rows of a waveform file from a given time on, as the deck's tail
proc tail {path tailPath from} {
    set columns [wave::load $path]
    set names [dict keys $columns]
    set channel [open $tailPath w]
    puts $channel [join $names " "]
    set index 0
    foreach time [dict get $columns time] {
        if {$time >= $from} {
            set row {}
            foreach name $names {
                lappend row [lindex [dict get $columns $name] $index]
            }
            puts $channel [join $row " "]
        }
        incr index
    }
    close $channel
}

proc flagValue {flag} {
    set channel [open $flag r]
    set text [read $channel]
    close $channel
    regexp -line {^ 0\t(\S+)$} $text -> value
    return $value
}

test flag-tail-locked {a tail from 1.2 us that holds ten locked cycles sets the flag} -setup {
    set path [file join [temporaryDirectory] flag_run.txt]
    set tailPath [file join [temporaryDirectory] flag_tail.txt]
    set flag [file join [temporaryDirectory] flag_tail.raw]
    synthetic $path -cycles 24
    tail $path $tailPath 1.2e-6
} -body {
    lock::main [list check $tailPath 45 1.8 100e-9 $flag]
    flagValue $flag
} -cleanup {
    file delete $path $tailPath $flag
} -result 1

test flag-tail-short {a tail with ten reference edges, one short of a window, leaves the flag clear} -setup {
    set path [file join [temporaryDirectory] flag_run.txt]
    set tailPath [file join [temporaryDirectory] flag_tail.txt]
    set flag [file join [temporaryDirectory] flag_tail.raw]
    synthetic $path -cycles 24
    tail $path $tailPath 1.51e-6
} -body {
    lock::main [list check $tailPath 45 1.8 100e-9 $flag]
    flagValue $flag
} -cleanup {
    file delete $path $tailPath $flag
} -result 0

# A stray up pulse at 530 ns spoils cycle 5 (edge at 550 ns), and the run
# ends at edge 15, so no ten clean cycles are in. A tail from 540 ns cuts the
# stray pulse off: its cycle 5 would look clean, and the flag must not count it.
test flag-tail-cut-cycle {a tail's cut first cycle does not count} -setup {
    set path [file join [temporaryDirectory] flag_run.txt]
    set strayPath [file join [temporaryDirectory] flag_stray.txt]
    set tailPath [file join [temporaryDirectory] flag_tail.txt]
    set flag [file join [temporaryDirectory] flag_tail.raw]
    synthetic $path -cycles 15
    set columns [wave::load $path]
    set up {}
    foreach time [dict get $columns time] value [dict get $columns up] {
        lappend up [expr {$time > 529.9e-9 && $time < 531.1e-9 ? 1.8 : $value}]
    }
    dict set columns up $up
    set channel [open $strayPath w]
    puts $channel [join [dict keys $columns] " "]
    set count [llength [dict get $columns time]]
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach name [dict keys $columns] {
            lappend row [lindex [dict get $columns $name] $index]
        }
        puts $channel [join $row " "]
    }
    close $channel
    tail $strayPath $tailPath 540e-9
} -body {
    set whole [dict get [lock::judge [wave::load $strayPath] 45 1.8 100e-9] locked]
    set unguarded [dict get [lock::judge [wave::load $tailPath] 45 1.8 540e-9] locked]
    lock::main [list check $tailPath 45 1.8 100e-9 $flag]
    list $whole $unguarded [flagValue $flag]
} -cleanup {
    file delete $path $strayPath $tailPath $flag
} -result {0 1 0}

test flag-garbled-release {a release time that is no number is an error} -setup {
    set path [file join [temporaryDirectory] flag_run.txt]
    synthetic $path -cycles 12
} -body {
    lock::main [list check $path 45 1.8 1OOn [file join [temporaryDirectory] flag_bad.raw]]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*not a number*}

test inverted-up {an up signal of swapped polarity is no lock} -setup {
    set path [file join [temporaryDirectory] inverted.txt]
    synthetic $path
    set columns [wave::load $path]
    set inverted {}
    foreach value [dict get $columns up] {
        lappend inverted [expr {1.8 - $value}]
    }
    dict set columns up $inverted
} -body {
    dict get [lock::judge $columns 45 1.8 100e-9] locked
} -cleanup {
    file delete $path
} -result 0

cleanupTests
