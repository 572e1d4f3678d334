# Charge pump figures: up and down sweeps with known answers
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. .. scripts cp_figures.tcl]

# One sweep table. current is an expression in the output level v.
proc sweep {path levels current} {
    set channel [open $path w]
    puts $channel "v-sweep i(vctl) v(dum)"
    foreach v $levels {
        puts $channel [join [list $v [expr $current] $v] " "]
    }
    close $channel
}

proc grid {} {
    set levels {}
    for {set index 0} {$index <= 60} {incr index} {
        lappend levels [expr {0.5 + 0.01 * $index}]
    }
    return $levels
}

# Figures from an up and a down table, through the bench's own entry point
proc figures {up down} {
    set directory [file join [temporaryDirectory] run]
    file delete -force $directory
    file mkdir $directory
    if {$up ne ""} {
        file copy $up [file join $directory cp_up.txt]
    }
    if {$down ne ""} {
        file copy $down [file join $directory cp_dn.txt]
    }
    set ::env(SIGNOFF_DIR) $directory
    set output [exec [info nameofexecutable] [file join [file dirname [info script]] .. .. scripts cp_figures.tcl]]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

set up [file join [temporaryDirectory] up.txt]
set down [file join [temporaryDirectory] down.txt]

# 200 (100 - 98) / 198
test mismatch-positive {up above down, largest at the top of the range} -body {
    format %.4f [cp::mismatch {100e-6 100e-6} {100e-6 98e-6}]
} -result 2.0202

test mismatch-negative {down above up keeps its sign} -body {
    format %.4f [cp::mismatch {100e-6 98e-6} {100e-6 100e-6}]
} -result -2.0202

test mismatch-worst-first {a larger negative value at the first level wins} -body {
    format %.3f [cp::mismatch {97e-6 100e-6 101e-6} {100e-6 100e-6 100e-6}]
} -result -3.046

test mismatch-worst-last {a larger positive value at the last level wins} -body {
    format %.3f [cp::mismatch {99e-6 100e-6 103e-6} {100e-6 100e-6 100e-6}]
} -result 2.956

test icp-interpolated {mean current at 0.8 V between grid points, in uA} -body {
    format %.3f [cp::meanCurrent {0.5 0.75 0.85 1.1} {100e-6 105e-6 115e-6 120e-6} {90e-6 95e-6 105e-6 110e-6} 0.8]
} -result 105.000

test whole-run {both figures from two tables} -body {
    sweep $up [grid] {100e-6 + 1e-6 * ($v - 0.8)}
    sweep $down [grid] {-(100e-6 - 1e-6 * ($v - 0.8))}
    set result [figures $up $down]
    list [format %.3f [dict get $result mismatch_pct]] [format %.2f [dict get $result icp_ua]]
} -result {-0.600 100.00}

# 200 (100 - 103) / 203 at 1.1 V, mean 100.5 uA at 0.8 V
test whole-run-down-high {down above up at the top of the range, sign kept} -body {
    sweep $up [grid] {100e-6}
    sweep $down [grid] {-(100e-6 + 2e-6 * ($v - 0.8) / 0.3 + 1e-6)}
    set result [figures $up $down]
    list [format %.3f [dict get $result mismatch_pct]] [format %.2f [dict get $result icp_ua]]
} -result {-2.956 100.50}

test whole-run-up-high {up above down at the bottom of the range} -body {
    sweep $up [grid] {100e-6 + 3e-6 * (1.1 - $v) / 0.6}
    sweep $down [grid] {-100e-6}
    format %.3f [dict get [figures $up $down] mismatch_pct]
} -result 2.956

test wrong-direction {a down current flowing into out is an error} -body {
    sweep $up [grid] {100e-6}
    sweep $down [grid] {100e-6}
    figures $up $down
} -returnCodes error -match glob -result {*not flowing the right way*}

test different-grids {sweeps on different grids are an error} -body {
    sweep $up [grid] {100e-6}
    sweep $down [lrange [grid] 1 end] {-100e-6}
    figures $up $down
} -returnCodes error -match glob -result {*differ in length*}

test missing-down {a missing down sweep is an error} -body {
    sweep $up [grid] {100e-6}
    figures $up {}
} -returnCodes error -match glob -result {*no waveform file*cp_dn.txt*}

test garbled {a garbled row is an error} -body {
    sweep $up [grid] {100e-6}
    set channel [open $down w]
    puts $channel "v-sweep i(vctl) v(dum)"
    puts $channel "0.5 -1e-4 0.5"
    puts $channel "0.51 -1e-4"
    puts $channel "0.52 -1e-4 0.52"
    close $channel
    figures $up $down
} -returnCodes error -match glob -result {*2 fields, expected 3*}

cleanupTests
