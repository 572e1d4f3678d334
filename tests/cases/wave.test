# Waveform reading and crossings
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. .. scripts wave.tcl]

test rising-crossing {a ramp crosses its midpoint where expected} -body {
    wave::crossings {0 1 2 3} {0 0 2 2} 1.0 rise
} -result 1.5

test falling-not-rising {a falling ramp has no rising crossing} -body {
    list [wave::crossings {0 1 2} {2 0 0} 1.0 rise] [wave::crossings {0 1 2} {2 0 0} 1.0 fall]
} -result {{} 0.5}

test both-edges {both edges of a pulse, in order} -body {
    wave::crossings {0 1 2 3 4} {0 2 2 0 0} 1.0 both
} -result {0.5 2.5}

test bad-edge {an unknown edge is an error} -body {
    wave::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise, fall or both*}

test load-columns {columns load by name} -setup {
    set path [file join [temporaryDirectory] two.txt]
    set channel [open $path w]
    puts $channel "time v(a)"
    puts $channel "0 1.5"
    puts $channel "1e-9 -2e-3"
    close $channel
} -body {
    wave::column [wave::load $path] v(a)
} -result {1.5 -2e-3}

test short-row {a row with a missing field is an error} -setup {
    set path [file join [temporaryDirectory] shortrow.txt]
    set channel [open $path w]
    puts $channel "time a b"
    puts $channel "0 1 2"
    puts $channel "1 2"
    close $channel
} -body {
    wave::load $path
} -returnCodes error -match glob -result {*2 fields, expected 3*}

test empty-file {an empty file is an error} -setup {
    set path [file join [temporaryDirectory] empty.txt]
    close [open $path w]
} -body {
    wave::load $path
} -returnCodes error -match glob -result {*fewer than two samples*}

test nan-field {a nan or inf sample is an error, not a number} -setup {
    set path [file join [temporaryDirectory] nanrow.txt]
    set channel [open $path w]
    puts $channel "time a"
    puts $channel "0 1"
    puts $channel "1 nan"
    close $channel
    set other [file join [temporaryDirectory] infrow.txt]
    set channel [open $other w]
    puts $channel "time a"
    puts $channel "0 1"
    puts $channel "1 -Inf"
    close $channel
} -body {
    list [catch {wave::load $path}] [catch {wave::load $other}]
} -cleanup {
    file delete $path $other
} -result {1 1}

test exponent-field {exponents still read as numbers} -setup {
    set path [file join [temporaryDirectory] exprow.txt]
    set channel [open $path w]
    puts $channel "time a"
    puts $channel "0 1.5e-3"
    puts $channel "1E-9 -2.0E+00"
    close $channel
} -body {
    wave::column [wave::load $path] a
} -cleanup {
    file delete $path
} -result {1.5e-3 -2.0E+00}

cleanupTests
