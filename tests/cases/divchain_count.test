# Divider chain count with known answers
package require tcltest
namespace import ::tcltest::*

# Tables go to a scratch folder of our own, emptied at the end
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] divchain_count_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set script [file join [file dirname [info script]] .. .. scripts divchain_count.tcl]

# A divchain table: lo at 800 MHz, rst_n released at 10 ns, and one div_out
# rising edge at the start of every division in divisions (VCO cycles each,
# the first one is the division after reset). Each edge sits 0.37 ns after
# a VCO crossing, offset by delay where given. div_out stays high for 20
# and 12 cycles in turn, so its falling edges are spaced unlike its rising
# ones. Options: -glitch (div_out high for the first 5 ns, as at the start
# of a real run), -held (rst_n never released), -dead (lo flat), -columns
# (the header to write), -tail (time the table runs on after the last edge).
proc chain {path divisions args} {
    set options [dict merge {-glitch 0 -held 0 -dead 0 -delay {} -tail 5e-9 -columns {time lo div_out rst_n}} $args]
    set pi [expr {acos(-1.0)}]
    set period 1.25e-9
    set phase 0.3
    set release 10e-9
    set vdd 1.8

    set cycle [expr {ceil($release / $period) + 3}]
    set rises {}
    set falls {}
    set index 0
    foreach cycles [concat $divisions 1] {
        set offset [lindex [dict get $options -delay] $index]
        if {$offset eq ""} {
            set offset 0.0
        }
        set rise [expr {($cycle + $phase / (2 * $pi)) * $period + 0.37e-9 + $offset}]
        lappend rises $rise
        lappend falls [expr {$rise + ($index % 2 ? 12 : 20) * $period}]
        set cycle [expr {$cycle + $cycles}]
        incr index
    }
    set length [expr {[lindex $rises end] + [dict get $options -tail]}]

    set channel [open $path w]
    puts $channel [dict get $options -columns]
    set step 25e-12
    for {set sample 0} {$sample * $step <= $length} {incr sample} {
        set t [expr {$sample * $step}]
        if {[dict get $options -dead]} {
            set lo -1.8
        } else {
            set lo [expr {1.8 * sin(2 * $pi * $t / $period - $phase)}]
        }
        set divOut 0.0
        if {[dict get $options -glitch] && $t < 5e-9} {
            set divOut $vdd
        }
        foreach rise $rises fall $falls {
            if {$t >= $rise - 25e-12 && $t < $fall + 25e-12} {
                set up [expr {min(1.0, ($t - $rise + 25e-12) / 50e-12)}]
                set down [expr {min(1.0, ($fall + 25e-12 - $t) / 50e-12)}]
                set divOut [expr {$vdd * min($up, $down)}]
                break
            }
        }
        set rstN [expr {$t < $release ? 0.0 : min($vdd, $vdd * ($t - $release) / 0.5e-9)}]
        if {[dict get $options -held]} {
            set rstN 0.0
        }
        set row [dict create time $t lo $lo div_out $divOut rst_n $rstN]
        set fields {}
        foreach name [dict get $options -columns] {
            lappend fields [format "%.6e" [dict get $row $name]]
        }
        puts $channel [join $fields " "]
    }
    close $channel
    return $path
}

# miscount printed by the post script as the bench runs it
proc miscount {path n {vdd 1.8}} {
    set output [exec [info nameofexecutable] $::script $path $n $vdd]
    if {![regexp -line {^miscount = (\S+)$} $output -> value]} {
        error "no miscount in: $output"
    }
    if {[regexp -all -line {^miscount = } $output] != 1} {
        error "more than one miscount in: $output"
    }
    return $value
}

proc table {name} {
    return [file join [temporaryDirectory] $name.txt]
}

# known answers

test exact-odd {41 cycles in every division at N = 41 reads 0} -body {
    miscount [chain [table odd] {41 41 41 41 41}] 41.0
} -result 0

test exact-even {50 cycles in every division at N = 50 reads 0} -body {
    miscount [chain [table even] {50 50 50 50 50}] 50.0
} -result 0

test wrong-n {divisions of 50 read against N = 41 give +9, not -9 or twice} -body {
    miscount [chain [table wrong] {50 50 50 50 50}] 41
} -result 9

test first-left-out {the first division after reset is not counted} -body {
    miscount [chain [table first] {44 41 41 41 41}] 41
} -result 0

test reset-glitch {a div_out edge before the reset release is not counted} -body {
    miscount [chain [table glitch] {41 41 41 41 41} -glitch 1] 41
} -result 0

test edge-on-crossing {div_out edges on the VCO crossings, either side by 10 ps, count exactly} -body {
    miscount [chain [table aligned] {41 41 41 41 41} -delay {0 -0.38e-9 -0.36e-9 -0.38e-9 -0.36e-9 -0.38e-9}] 41
} -result 0

test cut-short {a div_out edge after the last VCO crossing ends no counted division} -body {
    miscount [chain [table cut] {41 41 41 41 41 41} -tail 0.1e-9] 41
} -result 0

test cut-short-long {before an edge the run cut short, N + 1 still reads +1} -body {
    miscount [chain [table cutlong] {41 41 41 41 42 41} -tail 0.1e-9] 41
} -result 1

test one-long {one division of N + 1 reads +1} -body {
    miscount [chain [table long] {41 41 42 41 41}] 41
} -result 1

test one-short {one division of N - 1 reads -1} -body {
    miscount [chain [table short] {41 41 41 40 41}] 41
} -result -1

# the worst of two, in both orders

test tie-long-first {+1 then -1 reads +1} -body {
    miscount [chain [table tie1] {50 51 49 50 50}] 50
} -result 1

test tie-short-first {-1 then +1 reads +1} -body {
    miscount [chain [table tie2] {50 49 51 50 50}] 50
} -result 1

test short-wins-after {+1 then -2 reads -2} -body {
    miscount [chain [table worst1] {41 42 39 41 41}] 41
} -result -2

test short-wins-before {-2 then +1 reads -2} -body {
    miscount [chain [table worst2] {41 39 42 41 41}] 41
} -result -2

test long-wins-after {-1 then +2 reads +2} -body {
    miscount [chain [table worst3] {41 40 43 41 41}] 41
} -result 2

test long-wins-before {+2 then -1 reads +2} -body {
    miscount [chain [table worst4] {41 43 40 41 41}] 41
} -result 2

# inputs that must fail

test frequency-range {the range of single divisions reads 800 MHz at both ends} -body {
    set output [exec [info nameofexecutable] $::script [chain [table range] {41 41 41 41 41}] 41 1.8]
    regexp -line {^VCO from (\S+) to (\S+) MHz over single divisions$} $output -> low high
    list $low $high
} -result {800.0 800.0}

test no-div-out {div_out that never rises fails} -body {
    set path [chain [table silent] {41 41 41 41 41}]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        puts $channel [join [lreplace $line 2 2 0.0] " "]
    }
    close $channel
    miscount $path 41
} -returnCodes error -match glob -result {*0 div_out rising edges after reset, 6 needed*}

test too-few {four division edges after the skipped one are too few} -body {
    miscount [chain [table few] {41 41 41 41}] 41
} -returnCodes error -match glob -result {*5 div_out rising edges after reset, 6 needed*}

test dead-vco {lo with no crossings fails} -body {
    miscount [chain [table dead] {41 41 41 41 41} -dead 1] 41
} -returnCodes error -match glob -result {*VCO is not running*}

test half-cycle {a division half a cycle off fails} -body {
    miscount [chain [table half] {41 41 41.5 40.5 41}] 41
} -returnCodes error -match glob -result {*41.500 VCO cycles, not a whole number*}

test no-release {rst_n that never rises fails} -body {
    miscount [chain [table held] {41 41 41 41 41} -held 1] 41
} -returnCodes error -match glob -result {*rst_n never rises*}

test missing-column {a table without div_out fails} -body {
    miscount [chain [table columns] {41 41 41 41 41} -columns {time lo rst_n}] 41
} -returnCodes error -match glob -result {*no column 'div_out'*}

test missing-wave {no waveform written fails} -body {
    miscount [table absent] 41
} -returnCodes error -match glob -result {*no waveform file*}

test nan-in-wave {a nan sample fails} -body {
    set path [chain [table nan] {41 41 41 41 41}]
    set channel [open $path a]
    puts $channel "1e-06 nan 0.0 1.8"
    close $channel
    miscount $path 41
} -returnCodes error -match glob -result {*non-numeric field 'nan'*}

test truncated-row {a row cut short fails} -body {
    set path [chain [table cut] {41 41 41 41 41}]
    set channel [open $path a]
    puts $channel "1e-06 0.5"
    close $channel
    miscount $path 41
} -returnCodes error -match glob -result {*fields, expected 4*}

test bad-n {an N that is not a whole number fails} -body {
    miscount [chain [table badn] {41 41 41 41 41}] 41.5
} -returnCodes error -match glob -result {*not a whole number from 32 to 63*}

test missing-n {a missing N fails} -body {
    exec [info nameofexecutable] $::script [chain [table non] {41 41 41 41 41}] "" 1.8
} -returnCodes error -match glob -result {*N '' is not a whole number*}

foreach path [glob -nocomplain -directory $scratch *] {
    file delete -force $path
}
cleanupTests
file delete -force $scratch
